# Calibration logic: layout flow and reset test

The calibration logic, `faintleak_ctrl` in `rtl/faintleak_ctrl.sv`, comes to 18 flip-flops and the arithmetic of the successive-approximation search. We take it from RTL to a routed layout with the stock OpenROAD flow on sky130hd and time the routed result at the slow and the fast corner of the kit's standard cells. A reset test in Icarus checks that no output is unknown from the first assertion of reset on, on the RTL and on a gate netlist.

## Results

The flow figures come from the routed layout with its extracted parasitics (`signoff sim signoff/faintleak.toml flow --corner tt`). The reset figures come from Icarus (`signoff sim signoff/faintleak.toml reset --corner tt`). Neither bench depends on a transistor corner, so signoff runs each once and files its rows under tt.

| Figure | Value | Limit |
|---|---|---|
| Routing violations: detailed router, antenna check, the flow's KLayout DRC of the GDS | 0 (0, 0, 0) | at most 0 |
| Setup slack, worst of slow and fast | 0.199 ns, slow, `rep_q` to `code[0]` | at least 0 |
| Hold slack, worst of slow and fast | 0.160 ns, fast, `release_sync[0]` to `release_sync[1]` | at least 0 |
| Setup slack at fast, hold slack at slow | 1.786 ns, 0.656 ns | |
| Standard-cell area | 1547.7 um2 in 187 cells, on a die of 60.5 um by 60.5 um | |
| Unknown output bits after reset, RTL / gate netlist | 0 / 0, over 445 clock edges each | at most 0 |

The area counts every placed cell except fill, tap cells and antenna diodes, so it includes the clock tree, the port buffers and the cells that timing repair added. The same RTL synthesised alone onto the typical Liberty takes 962 um2 in 100 cells.

| Bench | CPU time | Command |
|---|---|---|
| `flow` | 111 s of one core (109 s wall) | `signoff sim signoff/faintleak.toml flow --corner tt`, or `make flow` into `build/flow/` |
| `reset` | 1.6 s | `signoff sim signoff/faintleak.toml reset --corner tt`, or `make reset` into `build/reset/` |

## The flow

`flow/flow.tcl` runs the flow's `make finish` on `flow/config.mk` with every output under the work folder it is given (`$SIGNOFF_DIR` under signoff), then the flow's own `make drc` on the GDS. It reads the router's last violation count, extracts the routed layout with the kit's OpenRCX rules (maximum RC for slow, minimum for fast) and runs OpenSTA on the final netlist with one corner's Liberty and parasitics at a time. Clocks are propagated, and the SDC is the one the flow used, derates included. A warning from OpenSTA, such as an unconstrained endpoint, stops the bench.

| Setting | Value | Why |
|---|---|---|
| `CORNERS` | `slow` (ss, -40 C, 1.6 V) and `fast` (ff, -40 C, 1.95 V) | The slowest and fastest of the kit's Liberty views in the macro's range. On the routed layout, the ss view at 100 C leaves 0.49 ns more setup slack and the ff view at 100 C 14 ps more hold slack. |
| `HOLD_SLACK_MARGIN` | 0.1 ns | Repairs hold with some margin over the fast corner |
| `ADDER_MAP_FILE` | empty | The platform's full adders put about 1 ns a cell on the `rep_q` path ("Calibration logic missed setup in the stock flow" under `doc/failures/`) |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40%, 0.6 | |
| `NUM_CORES` | 1 | |

## Port timing

The logic samples `rep_q` and moves `code` on the falling edge, so every port path is half a cycle long. Input and output delays count from the rising edge of `clk` (20 ns), as the macro's read does.

| Port | Delay (ns) | Reason |
|---|---|---|
| `rep_q` | 7.5 latest, 0.5 earliest | The latest covers a read that passes at code 14, the last code a search reads, at ss_cold and 8 uA (table below). The earliest change is the replica latch's clear at the start of the next read, after `ren` (0.96 ns at ff_hot). |
| `code` | settled 2.0 before the edge, held 7.0 after it | The delay line's select inverters need the code before `start`, and the code must not move before `sae` of the read that uses it, 6.8 ns after the edge at code 14, ss_cold and 8 uA. |
| `cal_done`, `cal_read` | settled 2.0 before the edge, no hold beyond it | They reach the macro's input registers through the enable gates. |
| `rst_n` | 10.0 at most, no hold | Asserted asynchronously. The rising-edge flops synchronise its release, and the falling-edge flops hold their reset values until `release_sync` passes it on, so no recovery or removal check can upset a value. |

Each input is driven by `sky130_fd_sc_hd__inv_2`, each output carries 20 fF, and the clock has 0.2 ns of setup and 0.05 ns of hold uncertainty.

A read that fails leaves `rep_q` high from its clear on, so the arrival that matters is that of a read that passes. `rep_q` then falls at the clock-to-`start` delay, plus the line's delay at the read's code, plus the latch. At ss_cold these are about 1.36 ns (the macro's clk-to-`sae` less the line's delay at its code 4), the `delay_line` bench's figure for the code, and 0.48 ns (the macro's access less its clk-to-`sae`).

| Read's code | Line's delay at 10 uA (ns) | `rep_q` after the edge at 10 uA / 8 uA (ns) |
|---|---|---|
| 7, the first read of every search | 3.03 | 4.9 / 5.0 |
| 10 | 3.94 | 5.8 / 6.0 |
| 11 | 4.25 | 6.1 / 6.3 |
| 14 | 5.18 | 7.0 / 7.3 |

A read passes at code 11 or above only on a die whose shortest passing code is 11 or more, against 4 at ss_cold, but the logic must still take it. In the first cut `rep_q` selected the sum that the next code was then built from, about 4 ns of logic at the slow corner, and with `rep_q` at 7.5 ns the flow missed setup by 1.36 ns. The logic now works out the next `found`, the next code and the final code for a pass and for a fail ahead of the read, and `rep_q` (masked outside the search) only picks between them, so it meets setup with `rep_q` at 7.5 ns.

## Reset test

`benches/faintleak_ctrl_reset.sv` starts from power-up with every flip-flop unknown and `rst_n` unknown for two cycles, then high. For each shortest passing code from 0 to 15, and once with no passing code, it asserts `rst_n` 7 ns after a rising edge, holds it for two cycles (four the first time) and releases it 3 ns after a rising edge. It then waits at most eight cycles for `cal_done`. Last, it resets the logic four cycles into a search and lets the search after that run to the end. A replica model drives `rep_q`. It is unknown until the first read, because reset does not reach the replica latch, is cleared to 'fail' 1 ns after each rising edge that finds `cal_read` high, and passes at 5 ns when the read's code is at least the shortest passing code.

At both edges of every cycle from the first assertion on, each of the six output bits that is X or Z is counted. `benches/reset.tcl` runs the test on two netlists:

- the RTL
- a gate netlist that Yosys synthesises inside the bench from the same RTL onto sky130_fd_sc_hd (typical Liberty, without the low-power and probe cells), simulated with the kit's functional Verilog models, in which the flip-flops have 1 ns from clock to output and the gates none

The flow's own netlist is not simulated, since benches share no results. The bench fails when a calibration on either netlist does not end within eight cycles of a release, since the later steps would then go untested.
