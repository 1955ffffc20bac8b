# Whole-macro runs too slow, and a looser time step that read wrong

## What failed

The first whole-macro decks (`.tran 20p`, ngspice's default solver) took 27 minutes of CPU for 560 ns of the upset sequence at tt, which puts the 2.07 us macro bench near two hours a corner. We then tried `set xtrtol=7`, which lifts the truncation-error tolerance that ngspice lowers to 1 whenever an XSPICE device (here the `d_cosim` bridges) is present. That run was three times faster but gave 8 bit errors: the '1' read bitlines sat 190 mV low at `sae` (1.61 V against 1.78 V) and `sae` came 190 ps late.

## Cause

Almost every time point of the default run was limited by the 20 ps step cap that `.tran 20p` sets, and each point cost about 0.2 s in the default sparse solver with 4,400 transistors. With the tolerance at 7, the integration error on the coupled read bitlines was larger than the read swing itself, so that run's figures were wrong, not the circuit.

## Fix

The tolerance stays at ngspice's 1. The macro-level decks (`macro`, `upset`, `reset_write`, `supply_step`) use KLU and a 200 ps step cap. On the 560 ns upset sequence at tt the five settings gave:

| Settings | CPU (s) | access (ns) | '0' margin (mV) | '1' margin (mV) | clk to sae (ns) | bit errors |
|---|---|---|---|---|---|---|
| default solver, 100 ps cap | 1582 | 2.0146 | 389.2 | 241.4 | 1.8279 | 0 |
| KLU, 20 ps cap | 1983 | 2.0095 | 385.5 | 241.5 | 1.8231 | 0 |
| KLU, 200 ps cap | 530 | 2.0156 | 388.6 | 242.2 | 1.8288 | 0 |
| KLU, 500 ps cap | 447 | 2.0177 | 389.5 | 241.7 | 1.8307 | 0 |
| KLU, 100 ps cap, tolerance 7 | 487 | 2.1616 | 459.2 | 193.6 | 1.9626 | 8 |

The 200 ps cap moves access by 6 ps and the margins by under 4 mV against the 20 ps cap.

## Runs

Copies of the upset deck cut to 560 ns, run with `signoff sim` at tt on the schematic, four or five at once on the 8-core machine (CPU times are user time of each run). The copies are not kept.

## Second cut, for the run-time budget

With the extracted array the macro bench took 42 to 47 minutes a corner with five at once, over the 35 minutes of the budget. The first 600 ns of the macro bench (calibration, the 16 writes, R0 and R1) were run at tt and ss_cold with these settings, four or five runs at once. CPU is the transient analysis time that `rusage` prints.

| Settings | tt CPU (s) | tt access (ns) | tt '0' / '1' margin (mV) | ss_cold CPU (s) | ss_cold access (ns) | ss_cold '0' / '1' margin (mV) |
|---|---|---|---|---|---|---|
| KLU, 200 ps cap, tolerance 1 | 778 | 2.2996 | 204.0 / 269.7 | 807 | 3.6085 | 114.4 / 260.4 |
| KLU, 500 ps cap, tolerance 1 | 692 | 2.3006 | 206.0 / 269.7 | 722 | 3.6088 | 112.7 / 260.4 |
| KLU, 500 ps cap, tolerance 2 | 565 | 2.3209 | 212.5 / 269.6 | 554 | 3.6465 | 110.0 / 260.4 |
| KLU, 500 ps cap, Gear, tolerance 1 | 905 | 2.3003 | 206.5 / 269.7 | | | |

The macro-level decks now use the 500 ps cap with tolerance 2 (`.options klu xtrtol=2`), which costs 27% to 31% less CPU than the 200 ps cap at tolerance 1. Against that setting, access reads 20 ps slow at tt and 38 ps slow at ss_cold, mostly in the delay line's slow ramps (clock to `sae` moves by 19 ps and 33 ps), and the margins move by up to 8.5 mV. Note that `xtrtol` takes an integer, so 1.5 is read as 1. Gear integration took more steps than the trapezoidal rule here.


These runs were copies of the macro deck that signoff wrote for tt and ss_cold (extracted array), cut to 600 ns and run with ngspice directly, each read by `scripts/macro_measure.tcl` against the schedule cut to the same reads. The copies are not kept.

## Third cut, with the model bench in the budget

The model bench and its planted fault add ten short whole-macro runs to every CI run. The short sequence of the model bench (calibration, two writes and two reads, 280 ns) was run with `signoff sim` at tt and ss_cold, two to five runs at once. CPU is the total time that `rusage` prints.

| Settings | tt CPU (s) | tt access (ns) | tt '0' / '1' margin (mV) | ss_cold CPU (s) | ss_cold access (ns) | ss_cold '0' / '1' margin (mV) |
|---|---|---|---|---|---|---|
| KLU, 500 ps cap, tolerance 2 | 333 | 2.3625 | 216.1 / 266.5 | 339 | 3.9485 | 182.8 / 259.4 |
| the same, Gear | 428 | 2.3574 | 218.3 / 266.1 | | | |
| the same, device bypass | 260 | 2.3618 | 215.0 / 266.5 | | | |
| bypass, `reltol=2e-3` | 215 | 2.4147 | 216.7 / 266.4 | | | |
| bypass, 1 ns cap | 240 | 2.3622 | 215.3 / 266.2 | 268 | 3.9212 | 180.6 / 259.2 |

The macro-level decks now use device bypass and a 1 ns cap, which cost 21% to 28% less CPU. At ss_cold access reads 27 ps faster than with the 500 ps cap, which brings it back to within about 11 ps of the 200 ps cap at tolerance 1 in the table above. A looser `reltol` moved `clk` to `ren` by 26 ps at tt and was dropped.

Bypass has one hazard. In a read-slice sample at sf_cold whose initial solution needs gmin stepping, bypass let that solution settle falsely (the addressed word line at 0.64 V and `vref` 140 mV high), and the search stopped. The macro-level decks settle without gmin stepping, and the reset at power-up clears every node that matters, except in the `upset` deck, whose power-up state is its subject. That deck turns bypass off again. The read slice keeps it off.

## The upset deck

The `upset` deck runs its whole 520 ns without device bypass, because its power-up state is the case and bypass can settle an initial solution falsely. Only the initial solution needs that care, so we tried solving it and the first nanosecond without bypass, pausing the run on a stop condition (`stop when time > 1n`), turning bypass on and resuming.

`signoff sim signoff/faintleak.toml upset --corner tt` ran its transient in 14.2 minutes against 19.9 minutes in the rehearsal of 44d57e6, with access 2.3378 ns (2.3366), '0' margin 188.2 mV (187.1), code 3 and no bit errors. A 120 ns copy of the model bench's macro deck at tt took 140 s of CPU without bypass, 126 s with the pause at 5 ns and 124 s with bypass throughout, so the option takes effect when the run resumes.

It was not kept. In a small deck without XSPICE devices ngspice reports the pause as "doAnalyses: pause requested", but in the macro decks, which hold the calibration logic through `d_cosim`, it reports "doAnalyses: Too many iterations without convergence" before "run simulation interrupted". The deck writer's log check (`deck::errors`) voids a run on the interruption, and we could not show that this message is only the pause, so in the rehearsal of 07deff6 the three `upset` runs were voided and their rows gave no value. The deck runs without bypass again.
