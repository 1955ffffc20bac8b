# Read-slice samples too slow at the cold corners

## What failed

A read-slice sample runs 13 to 16 short transients, and in the last full CI run it took 48 s on average and up to 176 s at sf_cold, against the 20 s a sample of the run-time budget. With the wider latch, sample 1 at sf_cold took 272 s.

## Cause

Most of the time went into the initial solution of each transient, not into the transient itself. Two things made it slow:

- Every node under `.ic` adds to the cost of each Newton iteration of that solution. With both storage nodes of the 31 cells set (62 nodes), an iteration cost about 10 ms, against 1 ms with none. One initial solution of sample 1 at sf_cold took 19.4 s with 62 nodes set, 8.5 s with 32 and 5.9 s with 16.
- In some mismatch samples, mostly at sf_cold and fs_hot, plain Newton does not converge, and ngspice's dynamic gmin stepping then takes about 1,700 iterations. The standalone operating point of the same deck needs gmin stepping too, and the SR latches, the cells' stack nodes and a 1 TOhm shunt on every node were ruled out as the cause (`.nodeset` on them did not help, and with `.nodeset` in place of `.ic` 18 of the 31 cells settled in the wrong state).

Reparsing the netlist for every transient (`alterparam` and `reset`) cost about 1 s of each sample, not half of it as first thought.

## Fix

- Only `q` of each cell is set by `.ic`, since `qb` follows from the cell's own inverters. All 31 cells still start with `q` low and `qb` at `vdd`.
- Source stepping in place of gmin stepping (`.options gminsteps=0`) was tried and dropped. On one sample it reached the same solution three times faster, and in 24 samples at sf_cold it agreed with gmin stepping to within one step of the search. In the next CI run, though, it failed in 3 of 150 samples (tt samples 2 and 29, sf_cold sample 7), ngspice fell back to its transient operating point, and that solution lost the state of the addressed cell, so the bitline never crossed the reference and the run stopped. ngspice's gmin stepping stays, and 60 samples at tt and sf_cold with it and the reduced `.ic` gave a value in every sample.
- The start time and the code are changed by `alter`, so the netlist is parsed once.
- Each search closes to 8 ps instead of 4 ps, which saves two or three transients a sample.

With gmin stepping, one initial solution of sample 1 at sf_cold costs about half of the 19.4 s it took with 62 nodes set. In that CI run a sample took 40 s on average and 179 s at most.

## Runs

Copies of the run folders that `signoff sim signoff/faintleak.toml read_slice --corner sf_cold --samples 30` wrote, rerun with ngspice and signoff's start-up file, with `rusage` after the runs. The CPU time of every sample in CI is in the README.

## Further tries, not kept

Samples 1 and 2 at sf_cold (sample 2 needs gmin stepping in every initial solution, 104 s against 42 s for sample 1) and at tt were rerun with copies of the deck:

| Setting | Result |
|---|---|
| Device bypass (`bypass=1`) | sample 2's initial solution settled falsely (the addressed word line at 0.64 V, `vref` at 1.49 V) and a measure failed |
| Direct Newton with 400 iterations before gmin stepping (`itl1=400`) | no initial solution of sample 2 converged without gmin stepping; 98 s |
| True gmin stepping alone (`gminsteps=10`) | sample 2's search did not close |
| A 60 ps step cap on every transient | at tt the data column's earliest start moved by 10 ps and the step by 13 ps, and at sf_cold by 34 ps, with no saving at tt |

The deck was left as it was after these tries, and the CPU per sample went on the pending list (`run_budget`).

## The nodes behind gmin stepping

A profile of sample 2 at sf_cold with `rusage` showed where a probe's CPU went: about 4.1 s in the initial solution (570 iterations of gmin stepping at 7 ms each, on 4,502 equations) against 1.3 s for a 2.4 ns transient, and 2.7 s once for parsing. When every node was given its solved value as a `.nodeset`, plain Newton converged in 8 iterations. Halving the set of hinted nodes from run to run left `sae` at sf_cold, but at ss_cold and ff_hot `sae` alone did not help, and at fs_hot it made plain Newton fail where it had not before. There the delay line's nodes were the ones that mattered. Hinting every starved stage's output high (`xdl.stage0_mid` to `xdl.stage15_mid`) with `sae` low gave plain Newton in 25 to 40 iterations in the seven samples tried, against 210 to 570 with gmin stepping. In the 16 samples below no initial solution of the new deck needed gmin stepping, where the old deck needed it in 9 of them (in most of their runs in 8 of those, in one run in the ninth). Each hint is a logic level that holds at the start of every run at every code, since `start` is low then.

The same runs showed a second fault. The data latch's output (`dout`) has no clear, and the initial solution left it at 'pass' in some runs and at 'fail' in others, even between the probes of one sample. At ff_hot, gmin stepping left both latches' output stages half way (`x` at 0.86 V and 0.91 V with a 1.95 V supply). The start state moves the latch's decision near its edge, so where a decisive probe started at 'pass' the data column's earliest start came out one step of the search (about 5 ps) earlier. The replica latch is cleared to 'fail' before every read, as in the core. The data latch is now hinted to 'fail' as well (`.nodeset v(xsd.x)=0`), which is the state that a read of the stored '0' must overturn, and the replica latch's hint keeps its start the same in every run.

A control run with only `sae` hinted and the data latch hinted to 'pass' (samples 1 to 3 at sf_cold, where the old deck's decisive probes started at 'pass') gave the old figures to within 0.01 ps.

## Window ends run last

The two runs at the ends of the search window used to come first. They now run only after both searches have closed, and only where a bracket still reaches that end. Both latches must still fail at the early end and pass at the late end. A bracket that never moved off an end shows that every run inside gave one decision, so a window in the wrong place still ends at an end run and stops the deck. Copies of the tt sample 1 deck with the window moved 0.4 ns late and 0.4 ns early both stopped with "the data latch gives the wrong decision at an end of its search window". Every probe sits at a midpoint of the same window, so the closed brackets, and the figures, do not depend on the order as long as each latch's decision changes once across the window. This saves two runs in most samples.

## Figures before and after

Samples 1 to 4 at tt, ss_cold and sf_cold and 1 to 2 at ff_hot and fs_hot, with the CI seed (`signoff sim signoff/faintleak.toml read_slice --corner C --samples N`, schematic). Each cell gives the old deck's value, then the new one's.

| Corner, sample | `data_ps` | `replica_ps` | `step_ps` | `difference_steps` | Runs of the search |
|---|---|---|---|---|---|
| tt 1 | 765.037 / 769.812 | 765.037 / 765.037 | 206.432 / 206.432 | 0.0000 / 0.0231 | 8 / 6 |
| tt 2 | 802.168 / 807.056 | 807.058 / 807.056 | 195.816 / 195.816 | -0.0250 / 0.0000 | 10 / 6 |
| tt 3 | 788.743 / 793.544 | 793.546 / 793.544 | 194.111 / 194.111 | -0.0247 / 0.0000 | 10 / 6 |
| tt 4 | 732.969 / 732.968 | 742.548 / 742.547 | 182.819 / 182.819 | -0.0524 / -0.0524 | 9 / 7 |
| ss_cold 1 | 578.873 / 578.868 | 563.918 / 563.912 | 298.484 / 298.484 | 0.0501 / 0.0501 | 10 / 8 |
| ss_cold 2 | 644.622 / 639.427 | 649.812 / 649.808 | 281.332 / 281.332 | -0.0185 / -0.0369 | 8 / 9 |
| ss_cold 3 | 623.84 / 623.84 | 628.75 / 628.75 | 281.783 / 281.783 | -0.0174 / -0.0174 | 8 / 6 |
| ss_cold 4 | 515.412 / 520.183 | 524.953 / 524.953 | 262.246 / 262.246 | -0.0364 / -0.0182 | 9 / 6 |
| sf_cold 1 | 739.105 / 744.189 | 718.743 / 718.737 | 257.583 / 257.583 | 0.0791 / 0.0988 | 10 / 8 |
| sf_cold 2 | 778.595 / 783.783 | 788.979 / 788.975 | 239.369 / 239.359 | -0.0434 / -0.0217 | 11 / 6 |
| sf_cold 3 | 762.501 / 767.323 | 767.329 / 767.323 | 232.283 / 232.283 | -0.0208 / 0.0000 | 8 / 6 |
| sf_cold 4 | 689.026 / 693.791 | 689.026 / 689.021 | 222.685 / 222.685 | 0.0000 / 0.0214 | 8 / 6 |
| ff_hot 1 | 753.768 / 753.768 | 753.768 / 753.768 | 202.635 / 202.635 | 0.0000 / 0.0000 | 8 / 6 |
| ff_hot 2 | 792.564 / 792.564 | 792.564 / 792.564 | 190.052 / 190.052 | 0.0000 / 0.0000 | 8 / 6 |
| fs_hot 1 | 651.885 / 651.885 | 651.885 / 651.885 | 286.159 / 286.159 | 0.0000 / 0.0000 | 8 / 6 |
| fs_hot 2 | 719.413 / 719.411 | 724.47 / 724.467 | 280.082 / 280.082 | -0.0181 / -0.0181 | 10 / 8 |

`replica_ps` and `step_ps` agree to within 0.01 ps in every sample. `data_ps` agrees where the old deck's data latch started its decisive probes at 'fail'. In the eight samples where they started at 'pass' it moves one step of the search later, which raises `difference_steps` by 0.018 to 0.025. In sample 2 at ss_cold both decks started every probe at 'fail', and the new one's third probe passed where the old one's failed, at the same start time. That start lies on the data column's edge to within the solver's tolerance (the old deck reached its initial solution by gmin stepping, the new one by plain Newton), so the sample moves one step earlier and neither figure is the better one. The one step is the rounding of the 8 ps search.

A fixed-code read (`--at check_code=3 --at start_after_ren=-0.486`, samples 1 and 2 at fs_hot) passed in both latches with 279 ps and 352 ps of margin.

## CPU

Each old deck and new deck of one sample ran side by side as copies of the run folders above, with ngspice and signoff's start-up file, under `/usr/bin/time`. The machine was shared with other work (load 5 to 7 on 8 cores), so the times are longer than they would be alone, but each pair saw the same load.

| Sample | CPU, old deck (s) | CPU, new deck (s) | Saving |
|---|---|---|---|
| tt 1 | 53.6 | 42.2 | 21% |
| ss_cold 1 | 79.1 | 52.8 | 33% |
| sf_cold 2 | 150.3 | 43.4 | 71% |
| ff_hot 1 | 66.2 | 33.1 | 50% |
| fs_hot 1 | 54.1 | 41.2 | 24% |

Over the five pairs the CPU fell from 403 s to 213 s. The whole 16-sample runs of the table took 1,184 s of CPU with the old deck and 718 s with the new one, under heavier and unequal load. In the new deck the transients take almost all of it. In tt sample 1, 40 s of its 46 s went into 1,796 time points at 3.4 iterations each, held at the 20 ps step cap, 4 s into the nine initial solutions and 3.8 s into parsing. A sample is therefore still above the 20 s of the run-time budget, and `run_budget` stays on the pending list.

Ending each probe sooner after `sae` was considered and dropped. In sample 1 at sf_cold the replica latch's output crossed half the supply up to 0.79 ns after `sae` in probes near its edge, against the 1.2 ns that a probe runs on.

## Third cut: fewer runs, and runs that stop early

With every initial solution found by plain Newton, a sample's CPU went into the transients: three code runs and six to eleven probes, each a new run from t = 0. Three changes cut it, and each gives the same figures as the plain search.

- Each code run stops once `sae` is high (`stop when`), as nothing after it is measured. ngspice keeps every point before a stop as in a whole run, so `delay1`, `delay2`, `delay3` and the crossings are unchanged. `delete all` clears the saves as well as the stop, so the deck gives the saves again after each stop.
- A guess at each latch's earliest start, the sampled crossing less `delay2` plus 0.15 of a step, lets the search skip runs. The search is replayed from the window after every run, and a start more than 20 ps from the guess is decided by the guess. A run is made at the first start within 20 ps, and then at every bracket end that was guessed, so each closed bracket has run ends and is the plain search's. A latch that decides against its guess more than 20 ps from it has its guess dropped. Without that rule a poor guess moved the bracket one search step a run, and a copy with the window 0.4 ns late took 24 runs before it stopped.
- A probe may stop at twice the longest time to decide that the sample's runs have shown, where that is under 1 ns after `sae`. The stopped run is used only if both StrongARM stages are split by half the supply 50 ps before the sample and each output sits at the rail its split gives. Otherwise it is run again whole. The time to decide after `sae` was 0.32 to 0.41 ns at tt (sample 4), 0.40 to 0.65 ns at fs_hot (sample 2), 0.33 to 0.90 ns at sf_cold (sample 2) and 0.50 ns to beyond the 1.2 ns of the run at ss_cold (sample 1), so the stop mostly saves at tt and the hot corners. A fixed stop 0.5 ns after `sae` was tried first and had to run every ss_cold probe again, which cost more than it saved.

Device bypass on the probes only (`option bypass=1` after the code runs) was tried on tt sample 1 and sf_cold sample 2. It saved no CPU at tt and moved `replica_ps` at sf_cold by one search step (5.2 ps), so it was dropped.

### Figures

`signoff sim signoff/faintleak.toml read_slice --corner C --samples N -j 2` (schematic, CI seed) on samples 1 to 4 at tt, ss_cold and sf_cold and 1 to 2 at ff_hot and fs_hot gave the same `data_ps`, `replica_ps`, `step_ps` and `difference_steps` as the deck before, to every printed digit, in all 16 samples, and the same rows. The runs of the search fell from 106 to 80:

| Corner | Runs before, samples 1 to 4 (or 2) | Runs after | Runs made again whole |
|---|---|---|---|
| tt | 6, 6, 6, 7 | 4, 4, 4, 5 | 0 |
| ss_cold | 8, 9, 6, 6 | 6, 7, 4, 4 | 0 |
| sf_cold | 8, 6, 6, 6 | 9, 6, 4, 4 | 1 (sample 2) |
| ff_hot | 6, 6 | 4, 4 | 0 |
| fs_hot | 6, 8 | 3, 8 | 0 |

A fixed-code read (`check_code=3`, `start_after_ren=-0.486`, fs_hot sample 1) gave the same figures with both decks (352.387 ps of margin in each latch). Copies of the new deck with the window and the guesses moved 0.4 ns late and 0.4 ns early (tt sample 1) both stopped with "the data latch gives the wrong decision at an end of its search window". Copies with only the guesses moved by 60 ps (tt sample 1 late, sf_cold sample 1 early) gave the same figures in 7 and 8 runs.

### CPU

Each pair ran side by side as copies of the run folders above, with ngspice and signoff's start-up file, under `/usr/bin/time` (user plus system), on a machine shared with other work.

| Sample | Before (s) | After (s) | Saving |
|---|---|---|---|
| tt 1 | 36.9 | 24.4 | 34% |
| ss_cold 1 | 48.1 | 36.6 | 24% |
| sf_cold 2 | 38.3 | 38.0 | 1% |
| ff_hot 1 | 31.3 | 18.6 | 40% |
| fs_hot 2 | 51.1 | 39.9 | 22% |
| fs_hot 1, fixed-code read | 47.6 | 31.6 | 34% |

Over the first five pairs the CPU fell from 206 s to 157 s (24%). The two 16-sample runs of the table, made one after the other and not side by side, took 617 s and 441 s (29%). The saving rests on the guess, which was set from these same 16 samples, and is smallest where it misses by more than 20 ps (sf_cold sample 2 and fs_hot sample 2 kept their number of runs, and sf_cold sample 1 took one more). In a profile of ss_cold sample 1 after the change, parsing took about 2 s, the three code runs 9.4 s and each probe 2.7 to 3.8 s.
