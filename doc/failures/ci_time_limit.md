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

## Second cut

The landing run of 44d57e6 again passed 120 minutes. CPU was sampled from `/proc` every 2 s in its rehearsal, 844 core-minutes in all, and the wall time of every run folder was read back from its files. A list-scheduling model of the run (every bench's runs in row order on nine jobs, five whole-macro slots and eight cores) put the floor near 109 minutes at full use of the cores, so the time had to come out of CPU.

| Change | Bench | Saving, from the side-by-side runs in the notes named |
|---|---|---|
| Write margin and word line release in two decks (`write`, `write_release`), so the 50 mismatch samples run the margin circuit alone | `write` | a sample from about 50 s to about 2.3 s ("Write bench too costly in CPU") |
| KLU in the standby deck, as the model bench already ran it | `standby` | 1.5 to 6.8 min a corner to about 25 s ("Delay line mismatch and latch benches heavy on CI's CPU") |
| KLU and an end at the last read in the delay line bench | `delay_line`, and the fault `mux_taps_swapped` | 7% to 31% (the same note) |
| An offset search that runs a guessed cell's ends first | `latch` | 3 of 13 to 15 runs, the same figures (the same note) |
| Code runs that stop at `sae`, a search that skips runs far from a guess, and probes that stop once both latches have decided | `read_slice` | 24% to 29%, the same figures ("Read-slice samples too slow at the cold corners") |
| Hints for the block decks' initial solutions, the array slice's parallel capacitors merged, shorter timing and late-`sae` runs | `model`, `model_lead`, and the fault `replica_read_stack` | 24% to 51% ("Model timing of every code too slow in the core's timing run") |

Two changes were tried and dropped. Device bypass in the model slice settled a false initial solution at ff, -40 C and 1.6 V, which the slice's new start check caught (the same note). Bypass in the `upset` deck after a pause at 1 ns voided the upset runs ("Whole-macro runs too slow, and a looser time step that read wrong", section The upset deck).

The rehearsal of 07deff6, in a fresh clone with an empty HOME, took 5,379 s for the rows and 479 s for the planted faults, and 620 core-minutes in all. Its `upset` runs were voided as above, so it stopped after the first configuration, after 5,870 s. The deck runs as in 44d57e6 again, 19.9 to 21.9 minutes a run there against 13.6 to 15.2 here, which adds about 17 core-minutes.

The macro's corner runs took 39.0 to 45.6 minutes, against 46.5 to 53.6 before, with nothing in their decks changed, because fewer runs shared the cores with them. The same rehearsal showed a new hazard. With the write and standby benches short, the five model benches start two minutes into the rows and run their block decks together beside the five macro runs, and used memory peaked at 23,053 MiB of 24,101 MiB. The model bench now runs at most two block decks at once, through a lock group of its own. Its runs wait for a whole-macro slot until about 40 minutes in any case, so this costs no wall time, but it also leaves three cores idle from about 15 to 40 minutes, as their nine jobs hold every slot. That idle, about 75 core-minutes, and the 209 core-minutes of the macro's corner runs are what is left between this run and the plan's budget.
