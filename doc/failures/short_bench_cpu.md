# Delay line mismatch and latch benches heavy on CI's CPU

## What failed

`delay_line_mismatch` (150 samples) and `latch` (15 runs) took about 100 and 67 core-minutes of a CI run under load. We looked for changes that keep every figure within 2 ps or 0.3 mV and keep the circuits, corners, samples and rows.

## Cause

Both benches spend their time in device evaluation on switching edges, which the measurement needs.

A `delay_line_mismatch` sample at ss_cold (sample 1) spends 22.8 s of 24 s in its one transient: 7,599 time points (2,196 of them rejected) and 30,162 Newton iterations, of which device load takes 15.7 s, factoring 3.5 s and solving 1.35 s. Within each 25 ns read, 45% of the accepted points fall on the falling edge of `start`, 45% on the rising edge up to `sae`, 7% on the code change and 3% on the rest. Reading the delays needs the rising edge, and the back-to-back reads need the falling edge and the code change.

A `latch` run is 13 transients (the first run, three placement runs at tt, the 100 mV lower run and eight bisection runs) of about 1,080 points each at the 10 ps cap, with 3.3 Newton iterations a point. Each takes 16 s to 19 s, mostly device load, and each `reset` takes about 1 s. The deck already used KLU.

## Fix

`delay_line_mismatch` uses KLU. Its figures move by at most 0.003 ps.

In `latch`, the first run stops at 6.6 ns, once the deck's second read has stopped discharging `rbl`. The 100 mV lower run and the bisection runs stop 2.2 ns after their own `start` edge plus the measured lag, which is 1 ns after `sae` has fallen again, and read `q` 0.1 ns before that. The placement runs keep the 10 ns span, so the final '1' read is still held to 9.9 ns. Every run keeps its 10 ps step, and the time points up to the new end are the same as before. The run has 10% fewer time points (12,623 against 14,070 at tt).

## Results

Samples 1 to 3 at ss_cold, sf_cold and ff_hot for `delay_line_mismatch`, and the 19 fF bitline at tt, ss_cold and ff_hot for `latch`, were run before and after the change. The mismatch figures are the same within 0.003 ps, and the latch's figures are unchanged except `q1` of the search runs. That one is now read about 1 ns after `sae` falls instead of at 9.9 ns, so at ss_cold it sits up to 1.3 mV from its rail, and every run gives the same decision as before. A copy of the new latch deck whose search runs end before the second `sae` edge stops with its message and exit code 1.

CPU in user seconds from `/usr/bin/time -v`, on a machine shared with other work:

| Run | Before | After |
|---|---|---|
| `delay_line_mismatch` ss_cold, samples 1 to 3 | 83.5 | 77.3 |
| `delay_line_mismatch` sf_cold, samples 1 to 3 | 70.7 | 64.4 |
| `delay_line_mismatch` ff_hot, samples 1 to 3 | 90.8 | 74.6 |
| `delay_line_mismatch` ss_cold sample 1, both decks at once | 34.1 | 25.6 |
| `delay_line_mismatch` ss_cold sample 2, both decks at once | 31.9 | 19.6 |
| `delay_line_mismatch` sf_cold sample 1, both decks at once | 25.9 | 26.7 |
| `delay_line_mismatch` ff_hot sample 1, both decks at once | 29.3 | 24.4 |
| `latch` tt 19 fF | 191.1 | 252.7 |
| `latch` ss_cold 19 fF | 246.6 | 265.6 |
| `latch` ff_hot 19 fF | 250.0 | 223.6 |
| `latch` tt 19 fF, both decks at once | 239.5 | 232.8 |

The load changed from run to run, and even the pairs run side by side spread widely. The part that KLU changes is factoring and solving, which fell from 4.9 s to 3.2 s of a 24 s sample at ss_cold, so we expect about 7% to 10% less CPU for the mismatch bench. We take the larger savings of some pairs to be load. The latch saving is about 3%, because the points that were cut lie in quiet stretches that converge in few iterations.

## What was tried and not kept

- Looser `trtol` outside each read of the delay line, switched by `stop` and `resume`. The `option` command only takes effect at the next analysis, so the steps did not change.
- `bypass=1` in the delay line moved `tap15_ns` by 5.7 ps at ss_cold.
- `method=gear` in the delay line took 37 s instead of 26 s and moved `step_min_ns` by 8 ps.
- A 20 ps step in the latch's search runs moved the levels by about 1 mV.

Reading each code of the delay line from rest in a short transient of its own would drop most of the falling edges, but it would no longer check that the line recovers between back-to-back reads, so it was not tried. Setting the latch's sources with `alter` instead of `alterparam` and `reset` would save about 1 s a run, but was not tried.

A run with a 10 ps maximum step at ss_cold (sample 1) gave steps up to 15 ps from those of the bench and a shortest step of 0.2686 ns against 0.2578 ns. The bench's `trtol=0.5` is within 5 ps of such a run at tt only.

## Runs

`signoff sim signoff/faintleak.toml delay_line_mismatch --corner C --samples 3` at ss_cold, sf_cold and ff_hot, and `signoff sim signoff/faintleak.toml latch --corner C --at cbl=19f` at tt, ss_cold and ff_hot, each before and after. The profiles, the side-by-side pairs and the variants not kept were hand-run ngspice copies of the decks that those runs generated (not kept).

## The delay line bench

`delay_line` took 4 to 6 minutes of CPU a corner, and the planted fault `mux_taps_swapped` reruns it at five corners after the rows, so its length sets the fault phase of a CI run.

A hand-run copy of the ss_cold deck spent 179 s in its one transient: 5,060 accepted and 1,742 rejected time points and 29,266 Newton iterations, of which device load took 127 s, factoring 29 s and solving 8 s. Within each 20 ns read about 125 accepted points fall on the rising edge of `start`, 130 on its falling edge and 22 on the code change. The 2 us pause takes 22 points, and the falling edge of the last read, after every figure has been measured, takes 149. The pause, the span between reads and the three bias currents are not where the time goes.

The deck now uses KLU and ends at 2353 ns, as `start` falls after the last read. That read is code 15, whose return to rest read 17 already shows. Every time point up to the new end is the same as before. A copy of the new ff_hot deck that ends at 2346 ns, before the last read is over, stops with "39 of the measures found no edge" and exit code 1.

| Run | CPU before (s) | CPU after (s) | Largest change of a printed figure |
|---|---|---|---|
| `delay_line` ss_cold | 207.5 | 154.9 | none to the printed digits |
| `delay_line` sf_cold | 158.2 | 108.4 | `sae_rest_mv` by 1.4 nV, others none |
| `delay_line` ff_hot | 145.0 | 135.5 | none to the printed digits |

Each pair was run side by side: the new deck through `signoff sim signoff/faintleak.toml delay_line --corner C`, and beside it the same generated deck with the old solver options and end, by hand with ngspice. CPU is user plus system time from `/usr/bin/time -v`. KLU alone (a hand-run copy at ss_cold) cut factoring and solving from 38 s to 12 s with the same time points and iterations. The saving over the three pairs is 25%, 31% and 7%. We have not found why ff_hot gains so much less, and did not profile it.

The bench's figures depend strongly on the time points, so nothing that moves them was kept. With KLU at ss_cold, `trtol=1.3` took 8% fewer accepted points and moved the steady delays by up to 54 ps, `tap15_ns` by 42 ps and `first_tap_error_pct` from 0.68% to 0.23%. `trtol=1.6` took 23% fewer points and moved the delays by up to 53 ps. The figures printed at `trtol=1` therefore carry an integration error of some tens of picoseconds, and a change of step control can only be held to the old figures within 2 ps if it keeps the time points. Device bypass was not retried, as it moved `tap15_ns` by 5.7 ps before.

Device bypass in `latch` (`.options klu bypass=1`) was tried on the 19 fF bitline at tt, beside the present deck: 179.2 s of CPU against 202.1 s. It needed a fourth placement run, so `in0_mv` moved from -49.50 mV to -50.09 mV and `switch_off_mv` by 0.30 mV, while `offset_mv` moved by 0.06 mV and `resolve_ps` by 0.4 ps. It was not kept. The `write` bench was not changed.

## Standby bench

The standby bench ran on ngspice's default solver, 1.5 to 6.8 minutes a corner in the last whole CI run, while the model bench already ran the same deck on KLU. Its runs of the array alone take turns, one at a time. The deck now uses KLU. With `signoff sim signoff/faintleak.toml standby --corner ss_cold,ff_hot -j 2` the runs took 21 s and 29 s, and `array_ua` was 0.0018731 and 0.090688 uA against 0.0018724 and 0.090688 uA in the CI run.

## Latch offset search

The `latch` bench still took 4.2 to 5.8 minutes of CPU a run, 15 runs a CI run, and its eight bisection runs were most of it. At tt on the 19 fF bitline the threshold was 4.64 mV, at ss_cold 3.92 mV and at ff_hot 3.50 mV, and the first bisection steps only confirmed that it lies a few millivolts above zero.

The decision falls with a later end of the discharge, so one run decides every bisection step on its own side. After the 100 mV lower run, the deck now runs the two ends of the bisection cell of 1/32 of the bracket that holds 4.5 mV, and then only the bisection steps that no run has decided. The cell's ends are computed by the same halving as the bisection's, so they are the same times to the digit, and the search ends on the same pair of runs as a full bisection. Both ends are times that the full bisection can reach, so where the threshold lies outside the cell the search costs one run more than before at worst. Where the lower run decides '1', no cell is run and the search is the full bisection, as before, with `low_ok` at 0. The deck stops with a message if the bracket's ends are not both runs.

Shorter search runs were tried and not kept. A copy that ended each search run 1.2 ns after its start edge plus the lag, as `sae` falls, and ran it again to the old end where `q` was not within 10% of a rail, gave the same figures at tt and ss_cold on the 19 fF bitline. At ss_cold the run at 4.11 mV read `q` at 0.18 V, still rising to '1', and only the second run decided it. A decision a little slower still would have shown `q` near 0 V and been read as '0', so the search runs keep their end 1 ns after `sae` falls. Reusing the common first part of the search runs (ngspice's `snsave` and `snload`) was not tried.

| `latch` ff_hot 19 fF | 173.5 | 159.5 | 13 / 10 | the same to every printed digit |
| `latch` sf_cold 13.3 fF | 277.6 | 244.1 | 15 / 12 | the same to every printed digit |
| `latch` tt 19 fF, shorter search runs | 191.9 | 140.1 | 13 / 10 | the same to every printed digit |
| `latch` ss_cold 19 fF, shorter search runs | 177.1 | 201.1 | 15 / 13 | the same to every printed digit |

The runs are `signoff sim signoff/faintleak.toml latch --corner C --at cbl=X`, and CPU is user plus system time from `/usr/bin/time -v`. The last two rows come from the copy with the shorter search runs, whose search is the same as the deck's. The ss_cold one includes the run made again, and it ran beside other work, so it shows no saving. No pair was run side by side, so the CPU figures carry the machine's load. The search itself needs three runs fewer of 13 to 15 at each of the four cases, with the same runs and levels, and each run takes about the same time, so we expect 20% to 23% less CPU.
