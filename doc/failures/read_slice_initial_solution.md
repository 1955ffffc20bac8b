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

The deck stays as it is. The CPU per sample is on the pending list (`run_budget`).
