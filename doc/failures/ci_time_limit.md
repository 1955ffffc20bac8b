# A CI run past its two hours

## What failed

The `.ci/run` of the change that brought the temperature pairs, the upset rows at three corners and the replica fault did not end inside CI's limit of 120 minutes. Its rows had all been run and reported, and the planted faults were still running when it was stopped.

A rehearsal of the next commit, 7dc5403, in a fresh clone with an empty HOME, then lost all five corner runs of the macro bench to their 50-minute limit. Each had used 49.5 minutes of CPU (sampled from `/proc` every 2 s) and none had ended. The rehearsal was stopped there.

## Cause

The planted fault `replica_read_stack` failed the row `replica_lead`, whose figure the model bench printed. signoff plants a fault in a copy and reruns the rows it names at their corners, two runs at a time, so this fault reran the whole model bench at five corners: the block runs at the corner, the block runs at the four ends of the temperature and supply range with the 16 pairs, and the short macro run, about 20 minutes each, in three waves. That alone is about an hour after the rows.

The macro's corner runs had taken 37 to 44 minutes with five at once in the rehearsal of e2f39d5. In the rehearsal of 7dc5403 they ran beside the model bench's block runs for the temperature pairs and were slower still. Nothing in the macro's netlist or deck had changed between the two. In the rehearsal of ac91d93, before the delay line's new bias, they had taken 25 to 31 minutes, and the new bias costs about 25% more CPU in the model bench's short macro run.

## Fix

- The replica's lead has a bench of its own, `model_lead`: the block runs without the standby run and the model's March C- on them, about 2 to 4 minutes a corner. The fault reruns only that.
- The model bench takes its own block runs for the temperature point that is the corner's own (ss_cold, ff_hot, sf_cold and fs_hot each have one), in place of running them again.
- The read slice hints its initial solution and runs its window's ends last ("Read-slice samples too slow at the cold corners" under `doc/failures/`), the write bench runs on KLU with device bypass, and the delay line's mismatch bench on KLU.
- The time-outs of the whole-macro benches were raised from the measured runs: 80 minutes for the macro bench and 90 for the other whole-macro benches, whose runs wait for a lock slot, and 100 for the model bench, whose macro run waits for the macro's corner runs. These are time-outs, not figures: the budget of 35 minutes for a macro run with five at once stands on the pending list (`run_budget`).

## Runs

The rehearsal of 7dc5403 (stopped at 51 minutes, macro runs at their limit), then the rehearsal of 44d57e6 with the fixes above: its macro runs took 46.5 to 53.6 minutes, its rows 6,709 s (112 minutes, `OPEN`, 51 of 52 met), its four planted faults were caught in 616 s, and the whole run exited 0 after 7,439 s (124 minutes), still 4 minutes past CI's 120 on this machine. The budget stays open (`run_budget`). What is left is the macro-level runs' own cost (about 250 core-minutes for the five corner runs) and the idle cores while the model bench waits for a whole-macro slot.
