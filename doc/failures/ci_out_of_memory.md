# A CI run out of memory with twelve jobs

## What failed

The first `.ci/run` with the whole-macro decks behind `scripts/run_deck.tcl` ran `signoff run -j 12`. Two minutes in, the kernel's out-of-memory killer stopped the ngspice run of the macro bench at ff_hot, and the bench failed with an empty log.

## Cause

The lock lets five whole-macro runs go at once, 3.5 GiB each, and we had counted the short benches at about 0.2 GiB. They hold more: 0.58 GiB for a `delay_line` or `read_slice` run, 0.64 GiB for `latch`, 0.81 GiB for the model bench's read slice and 1.8 GiB for the array at standby. Seven of them beside the five whole-macro runs need about 23 GiB of the machine's 23. A short model-bench run started by hand in another checkout at the same time, outside the lock, pushed it over.

## Fix

`SIGNOFF_JOBS` is 9, so no more than four other jobs run beside the five whole-macro runs, which needs about 21 GiB at worst (5 x 3.5, one array run of 1.8 and three short runs of 0.8). Every run of the whole macro or of the array, in any checkout on the machine, goes through the lock files in `/tmp/faintleak-sram-locks`, so runs by hand wait their turn too.

## Runs

The killed `.ci/run` in a fresh clone of 20829f9, the kernel's log of the kill, and `ps` on the running jobs ten minutes in.

## Again, with runs by hand

While the delay line's new bias was checked, runs made by hand in several run folders (whole-macro benches, the model bench's temperature pairs and the five-temperature study with its standby array runs) went beside each other outside any job limit. The kernel stopped a whole-macro run at tt. The lock files held the whole-macro runs to five, but nothing held the short runs beside them. We stopped the five-temperature study and kept the hand runs to two at a time from then on. A later CI rehearsal beside such runs lost two whole-macro corner runs to their 50-minute limit, because the hand runs held slots that the rehearsal's runs waited for.
