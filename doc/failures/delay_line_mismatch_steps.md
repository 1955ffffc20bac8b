# Delay line mismatch bench read steps up to 40 ps short

## What failed

The first `delay_line_mismatch` deck kept the nominal bench's `trtol=1`. At tt on nominal devices it gave a shortest step of 0.166 ns, while the three-line `delay_line` bench gave 0.176 ns over 8 to 12 uA, and its 10 uA steps never fell below 0.196 ns. The 30 mismatch samples at tt, ss_cold and ff_hot were read with that error.

## Cause

With one line in the deck, nothing else forces short time steps near the `sae` edges, so the solver crosses an edge in a few long steps and `.meas` interpolates the 50% point linearly between them. The three-line bench gets short steps from the other lines' edges as well.

## Fix

`trtol=0.5`. Against the same deck with a 10 ps maximum step at tt, the steps between codes agree within 4.4 ps (trtol=1 was off by up to 40 ps, a 50 ps step by up to 13 ps, a 20 ps step within 1 ps). A sample takes 14 s to 16 s of one core instead of 11 s. The three mismatch runs were repeated with the fixed deck.

## Runs

`signoff sim signoff/faintleak.toml delay_line_mismatch --corner tt --samples 0` with trtol 1, 0.5, 0.3, 0.2 and 0.1 and with 50, 20 and 10 ps maximum steps (the variants not kept), and `signoff sim signoff/faintleak.toml delay_line --corner tt --samples 0` for the three-line figures.
