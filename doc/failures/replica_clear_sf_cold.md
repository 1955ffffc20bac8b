# Replica latch clear failed at sf_cold

## What failed

The timing bench once loaded `clr_rep_n` with 3 fF. With a real `sense_latch` wired there as the replica's is in the core, and started at 'pass' (`rep_q` low), the clear never set `rep_q` to 'fail' in either calibration read at sf_cold (`replica_errors = 2`, and no rising edge of `rep_q` to time). At tt, ss_cold, ff_hot and fs_hot the latch cleared, but at ss_cold `rep_q` rose only 0.10 ns after `clr_rep_n` was released, which means the stage was only partly turned when the pulse ended.

## Cause

The clear PMOS (1 um by 0.15 um) pulls y up against the keeper NMOS (0.42 um by 0.6 um) that holds y low while x is high. On sf silicon the NMOS is fast and the PMOS slow. At y = 0.6 V and -40 C the clear PMOS gave 79 uA against the keeper's 71 uA (83 uA against 56 uA on ss silicon, in a hand-run DC deck of the two devices), so y stalled at 0.59 V for the whole 0.75 ns pulse. That is too low for the pull-down on x to win, so x stayed high and the keeper pulled y back when the pulse ended. The stall is a DC balance, so a longer pulse from `timing_ctrl` would not help.

The latch bench did not catch this. It holds `clr_n` low through the initial solution, which may settle the set-reset stage in either state, so its clear never had to fight the keeper.

## Fix

The clear PMOS is 2 um wide. Only the replica latch drives it, and in the data latches it stays off and adds its drain to y. At sf_cold `rep_q` now rises 0.37 ns before `clr_rep_n` is released. The latch bench's offset is unchanged at tt and sf_cold (cbl = 19 fF), and its resolution time grows by 0.3 ps and 0.4 ps.

## Runs

| Run | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| `clr_rep_margin_ns`, 1 um clear | 0.340 | 0.410 | no value | 0.281 | 0.396 |
| `replica_errors`, 1 um clear | 0 | 0 | 2 | 0 | 0 |
| `clr_rep_margin_ns`, 2 um clear | 0.330 | 0.498 | 0.351 | 0.272 | 0.385 |
| `replica_errors`, 2 um clear | 0 | 0 | 0 | 0 | 0 |

All of these are from `signoff sim signoff/faintleak.toml timing --corner CORNER` on the schematic, with the delay line at code 0. The 1 um runs still had the old 35 fF loads on the precharge devices' bitlines, and the 2 um runs have 19 fF. Hand-run copies of the sf_cold deck with a 1.5 um and a 3 um clear PMOS gave 0.360 ns and 0.343 ns, with `rep_q` rising 0.26 ns and 0.42 ns before the release. The latch figures come from `signoff sim signoff/faintleak.toml latch --corner tt --at cbl=19f` and the same at sf_cold, before and after the change. The whole-macro benches were not rerun on the wider device.
