# Array boundary drawn twice its size

## What failed

The first `signoff run signoff/faintleak_array.toml` on the drawn array printed `faintleak_array.area_um2=19811`, four times the 79 um by 63 um that the tiling covers.

## Cause

The scripts set Magic's `FIXED_BBOX` property in internal units (5 nm), but Magic reads it in lambda (10 nm). The boundary layer that Magic writes to GDS, which sets the area, came out twice as wide and twice as tall for the cells and the array.

## Fix

`FIXED_BBOX` is given in lambda, and the cell height went from 3.915 um to 3.92 um so that it falls on the 10 nm grid. The boundary now matches the tiling, 78.99 um by 62.72 um.
