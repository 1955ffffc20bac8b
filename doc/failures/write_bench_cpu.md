# Write bench too costly in CPU

## What failed

In the last whole CI run a sample of the `write` bench took 45 s to 78 s under load, about 54 core-minutes for its 50 mismatch samples at ss_cold and its five nominal runs. The bench holds one `ppn10t` under test in each of two circuits with their row drivers, row loads and write driver, which is a small share of a CI run's work for that much CPU.

## Cause

Sample 1 at ss_cold was rerun alone with ngspice and signoff's start-up file, with `rusage` after each transient.

| Part | CPU (s) | Time points | Notes |
|---|---|---|---|
| Parsing and expansion | 2.6 | | |
| Release run, 14 ns at a 20 ps cap | 14.2 | 744 | set by the cap (700) |
| Margin run, 290 ns at a 0.2 ns cap | 21.2 | 2322 | 1450 set by the cap, the rest at the edges and the flips |

Device evaluation and matrix loading took two thirds of both transients, and factoring and solving about a fifth. Both circuits are in both transients, and each one idles while the other is measured. With KLU and bypass (below), the margin circuit alone ran its transient in 2.0 s of CPU against 13.3 s with both circuits in the deck, and gave the margin within 0.05 mV, so most of the margin run's CPU goes into the release circuit standing still.

## Fix

The deck now runs with KLU and with device bypass (`.options klu bypass=1`). Bypass skips a device whose terminal voltages have not moved since its last evaluation, which is the idle circuit in either transient. KLU alone gives the same figures to every printed digit. On sample 1 at ss_cold, KLU alone took 34.0 s of CPU against 47.4 s for the old deck run beside it, and in a second pair bypass alone took 33.2 s and both together 22.5 s.

Bypass can settle an initial solution falsely where ngspice steps gmin, as the read slice showed. None of the runs below needed gmin stepping. The margin run is safe from such a start, because a margin cell that starts at 0 never falls through half and its measure fails, which voids the run. The release run was not, since a cell that started at 1 would pass its first write unseen. The deck now reads the written cell at 0.5 ns, before its first write, and counts a start at 1 in `write_errors`. A copy of sample 1 with the cell started at 1 printed `write_errors = 1`.

## Results

Each run folder of `signoff sim signoff/faintleak.toml write --corner ss_cold --samples 4 -j 2` and of `--corner tt` and `--corner ff_hot` with `--samples 0` was rerun with ngspice, the old deck and the new one side by side, so both shared the same load. The figures are from the schematic.

| Run | CPU before (s) | CPU after (s) | Margin change (mV) | Release change (ps) |
|---|---|---|---|---|
| ss_cold, nominal | 42.3 | 21.8 | -0.022 | +0.099 |
| ss_cold, sample 1 | 52.0 | 28.4 | +0.012 | +0.105 |
| ss_cold, sample 2 | 54.7 | 30.5 | -0.012 | +0.115 |
| ss_cold, sample 3 | 50.9 | 27.9 | -0.008 | +0.104 |
| ss_cold, sample 4 | 55.3 | 29.7 | -0.016 | +0.076 |
| tt, nominal | 52.7 | 33.9 | -0.025 | +0.000 |
| ff_hot, nominal | 47.2 | 28.8 | -0.099 | +0.006 |

Every other printed level moved by at most 0.1 mV and every time by at most 0.21 ps. The nominal runs at sf_cold and fs_hot and samples 5 to 10 at ss_cold, from `signoff sim` with the new deck and rerun with the old solver settings, agreed within 0.031 mV and 0.28 ps. The CPU falls by 43% over these seven runs, and by 45% a mismatch sample at ss_cold, which is where most of the bench's CPU goes.

## Further tries, not kept

These were run on sample 1 at ss_cold with KLU, two at a time, so their CPU times are rough.

| Setting | Result |
|---|---|
| Release run at a 50 ps cap, margin run at a 1 ns cap | about 40% less CPU, but `wl_release_ps` moved by -10 ps and the margin by -1.4 mV |
| Release run at a 100 ps cap, margin run at a 0.5 ns cap | about 45% less CPU, but `wl_release_ps` moved by -42 ps and the margin by -0.35 mV |
| Margin run 45 ns shorter at its idle start, with bypass | 3% less CPU, margin within 0.02 mV |

Both figures depend on the step caps, so the caps stay. The shorter start saved too little to be worth moving the stimulus.

## Two benches

Only the margin is read on the 50 mismatch samples (row `write_margin`). The release and the write errors are read at the five corners alone (rows `wl_release` and `write_states`), yet every sample also ran the release circuit. The release circuit now has a deck of its own, `benches/write_release.sp` (bench `write_release`), and `benches/write.sp` holds the margin circuit alone.

With `signoff sim signoff/faintleak.toml write --corner ss_cold --samples 3 -j 2`, a sample now takes about 2.3 s, where it took about 50 s of CPU in the last whole CI run. The margins of samples 1 to 3 (617.15, 619.15 and 654.05 mV) are those of that CI run to within 0.05 mV. `write_release` at ss_cold and tt gives the CI run's `wl_release_ps` (379.69 and 190.80 ps) and `write_errors` (0) to every printed digit. These are schematic runs.

## Write errors not gated

The deck has always printed `write_errors` (each word held after its word line closes), but no row read it, so a failed write showed only in the log. With the start-state check it now counts three cases, and the row `write_states` holds it to 0 at every corner (`signoff sim signoff/faintleak.toml write --corner tt --samples 0`: 0).
