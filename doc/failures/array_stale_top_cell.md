# Second layout run tiled on top of the first

## What failed

Running `layout/faintleak_array.tcl` a second time read the array saved by the first run from `build/layout`, because `load` finds a saved cell of that name before it creates a new one, and placed 272 more cells over the old ones.

## Fix

`layout/ppn10t.tcl` deletes `build/layout` before it draws anything, so each run starts from empty cells. The Makefile rule rebuilds the whole folder whenever either script changes.
