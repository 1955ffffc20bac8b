# Model timing of every code too slow in the core's timing run

## What failed

The model took each code's `sae` time as its tap plus one multiplexer delay measured at code 0, so it could not see a code that selects the wrong tap or a multiplexer path slower than the others. The first fix read all 16 codes in the timing run itself, 16 reads at 50 MHz with the code counting up between them, on the timing control, the registers, the row drivers and the precharges. At fs_125 that run took 465 s of CPU with the 20 ps step cap and 375 s with device bypass, against 22 s for the single read before. Without the cap (`trtol=1`) it still took 212 s and read the long codes up to 43 ps late.

## Cause

Every read moves the whole line twice, up and back, and each time point evaluates the 1,300 devices of the core's read path, about 28 ms a point. The 20 ps cap keeps 16,500 points over 318 ns.

## Fix

The timing run keeps its single read at code 15 and gives every tap as the core drives the line. A second run holds the delay line alone, with the logic's 2 kOhm code inputs and the same `sae` load, reads the 16 codes in turn and gives each code's time from its own tap to `sae`. The model's start-to-sae time for a code is the sum of the two. At fs_125 the sums agree with the direct 16-read run within 4 ps at every code. The delay line run uses `trtol=0.3` without a step cap, which lands every tap-to-sae time within 0.5 ps of a 20 ps cap's run, and takes 20 s of CPU at fs_125 and 21 s at ss_m40.

## Runs

Hand-run ngspice decks on the fs_125 and ss_m40 headers that `signoff sim benches/temperature.toml model_blocks` writes (not kept).
