# faintleak-sram

faintleak-sram is a 256-bit SRAM hard macro (16 words of 16 bits) on SKY130 that times its own reads. It holds trim and fault-log words in an automotive sensor-hub chip and runs from 1.6 V to 1.95 V over -40 C to 125 C. Every data bit is a PPN 10T cell: two cross-coupled inverters, each a stack of two HVT PMOS over one NMOS, written through an NMOS access pair and read through a separate two-NMOS port onto a single-ended read bitline, so a read never disturbs the stored data.

A read strobes one StrongARM latch per column against `vref` (250 mV below `vdd`). Each latch samples its read bitline and `vref` through matched PMOS switches onto matched MIM capacitors and starts deciding only when `sae`, delayed through two inverters, reaches its tail, so its threshold does not depend on the bitline's capacitance. The strobe comes from a 4-bit current-starved delay line. About a tenth of each stage's current comes from `ibias` and the rest from an on-chip copy of the bit cell's read stack, so that the strobe slows down with heat, with slow NMOS and with a falling supply as the read does. After reset the calibration logic reads a replica column four times, finding by successive approximation the shortest code that reads the replica correctly, and adds one code of guard. The code is chosen afresh at each corner and each start, and `cal_done` rises at most eight cycles after reset is released.

The 16 x 17 array, with its replica column, is drawn by two Magic Tcl scripts under `layout/`. It is DRC-clean in Magic and KLayout, matches its netlist in netgen, and its capacitance-only extraction is what every bench holding the array simulates.

## Block diagram

```
            clk rst_n                        ibias   vref (1 pF MIM on the macro)
              |   |                            |       |
   +----------v---v----------+   code[3:0]   +-v-------v-----------------------------+
   | faintleak_ctrl (SV)     |-------------->| delay_line ---- sae ---> 17 sense_latch |--> dout[15:0]
   | calibration search      |<-- rep_q -----|   ^ start          replica latch -> rep_q|
   +-------------------------+   cal_read    |   |                        ^ rbl x 17   |
              | cal_done                     | timing_ctrl (pre_n, ren, wen, start)    |
              v                              |   |                        |            |
 addr, din,  dff x 22 --> predecoder x 2 --> | row_driver x 16 --> faintleak_array     |
 we, re      (gated by cal_done)             | decoder_replica     16 x 16 ppn10t      |
                                             |                     + replica column    |
                                             | write_driver x 16 -> wbl, wblb          |
                                             | precharge x 17   -> rbl                 |
                                             +-----------------------------------------+
```

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | Clock, rising edge, 50 MHz |
| `rst_n` | in | Active-low reset; its release starts calibration |
| `addr[3:0]`, `din[15:0]`, `we`, `re` | in | Registered on `clk`; a cycle with `we` and `re` is a write |
| `dout[15:0]` | out | Read data, held until the next read |
| `cal_done` | out | High once a code is chosen; reads and writes are ignored while it is low |
| `vref` | analog in | `vdd - 0.25 V` through 1 kOhm |
| `ibias` | analog in | 10 uA (plus or minus 20%) sunk by the macro |
| `vdd`, `vss` | supply | 1.6 V to 1.95 V |

## Results

The figures below come from a whole `.ci/run` made as CI makes it, in a fresh clone of commit 44d57e6 with an empty HOME (`make check`, which calls `signoff run` on `signoff/faintleak.toml` and then on `signoff/faintleak_array.toml`), read from that run's logs under `build/signoff/`, unless a table or paragraph names another run. Its rows ended `OPEN`, 51 of 52 met, with `temperature_window` the one open row, and it caught all four planted faults. The array is drawn, and every bench that holds it (`macro`, `upset`, `reset_write`, `supply_step_lower`, `supply_step_upper`, `standby`, `model`, `model_lead`) simulates its capacitance-only extraction in place of the estimated wire loads. Everything else is the schematic: leaf cells netlisted from xschem and the core from its SPICE file, with estimated wire loads. Each table says which.

### Whole macro (extracted array)

The `macro` bench resets the macro and lets it calibrate. It then writes the checkerboard to all 16 words and runs R0, R1, W0, R2, W1, ..., R15, W14, W15, which reads every checkerboard word before writing its inverse. Last, it reads all 16 words back. It runs at 50 MHz with the address changing on every access. Access runs from `clk` at 50% to the last `dout` bit at 50%, with 10 fF on each output. A margin is what the latch decides on, taken as the delayed tail clock rises through 10% of `vdd`. For a '0' it is the sampled `vref` less the sampled bitline, and for a '1' the reverse.

| Corner | Bit errors | Access (ns) | Code | `cal_done` after release (cycles) | '0' margin (mV) | '1' margin (mV) | clk to ren / rwl / sae (ns) | Unaddressed word line (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2.3402 | 3 | 6.05 | 187.0 | 266.8 | 1.2462 / 1.3861 / 2.0159 | 12.7 |
| ss_cold | 0 | 3.9101 | 4 | 6.05 | 168.3 | 259.8 | 2.0514 / 2.2648 / 3.4280 | 7.0 |
| ff_hot | 0 | 2.0168 | 3 | 6.05 | 376.8 | 274.8 | 0.9628 / 1.0771 / 1.7414 | 20.1 |
| sf_cold | 0 | 3.3949 | 4 | 6.05 | 122.3 | 261.7 | 1.8992 / 2.0887 / 2.9891 | 6.8 |
| fs_hot | 0 | 3.0817 | 3 | 6.05 | 179.5 | 268.2 | 1.4856 / 1.6635 / 2.6309 | 15.0 |

Supply power over the 30 strictly alternating cycles at tt is 0.550 mW (limit 0.6 mW), 0.070 mW more than with the 60 kOhm line, because the read-stack copy and its mirror draw about 54 uA from `vdd`. The specification sets power at typical only. The same bench prints 0.920 mW at ff_hot (1.95 V, 125 C), 0.494 mW at fs_hot, 0.397 mW at ss_cold and 0.399 mW at sf_cold. The worst access, 3.910 ns at ss_cold, is inside the 5 ns limit, and access at tt (2.34 ns) meets the 3.5 ns stretch. The worst '0' margin is 122.3 mV at sf_cold. It covers four sigma of the latch's own offset (24.0 mV from the 6.01 mV sigma at tt below, 22.4 mV from 5.60 mV at fs_hot) with room to spare.

The macro-level decks run with device bypass, a 1 ns step cap and a truncation tolerance of 2 for the XSPICE bridges (the `upset` deck without bypass). On the model bench's short sequence at ss_cold this setting read access 27 ps faster than the 500 ps cap without bypass, and the margins within 3 mV. The 500 ps cap had read 38 ps slow against a 200 ps cap at tolerance 1 on the macro bench's first 600 ns, so the present setting is estimated to lie within about 11 ps of that tighter run ("Whole-macro runs too slow, and a looser time step that read wrong" under `doc/failures/`). Against the previous CI run, which used the 500 ps cap without bypass, the figures above moved by at most 6.1 ps of access and 1.1 mV of margin, and the codes did not move.

### Cell and blocks (schematic)

The table is from the CI rehearsal of e2f39d5, with the benches' bitline loads taken from the extraction (write bitlines at 13.38 fF and 22.31 fF with the column's other cells, the latch's read bitline at 19 fF) and the latch's 2 um clear device, except where a row says otherwise.

| Figure | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Hold SNM, nominal devices (mV) | at least 250 | 708.9 | 653.7 | 663.7 | 531.6 | 663.1 |
| Hold SNM, worst of 50 mismatch samples (mV) | at least 150 | 605.3 | | | | |
| Write margin, nominal devices (mV) | | 820.4 | 635.2 | 995.3 | 770.9 | 581.0 |
| Write margin, worst of 50 mismatch samples (mV) | at least 300 | | 555.8 | | | |
| Far-end `wl` closed before a write bitline falls 10% (ps to spare) | at least 0 | 190.8 | 379.6 | 114.8 | 349.3 | 208.0 |
| Data retention voltage (mV) | at most 900 | 228.5 | | | | |
| Latch threshold against `vref`, bitline 13.3 / 19 / 24.7 fF (mV) | within 20 | 6.2 / 4.6 / 3.9 | 5.5 / 3.6 / 2.6 | 4.3 / 3.5 / 3.1 | 5.6 / 3.1 / 1.3 | 3.6 / 2.8 / 2.0 |
| Latch decisions 50 mV either side of `vref`, all three bitlines | both right | right | right | right | right | right |
| Latch threshold, sigma of 50 mismatch samples (mV) | at most 15 | 6.01 | 5.84 | | | 5.60 |
| Latch resolution time (ps) | | 343 | 499 | 295 | 425 | 468 |
| Shortest delay step, `ibias` 8 to 12 uA (ns) | at least 0.2 at ss_cold and sf_cold, at least 0.05 at all five | 0.183 | 0.267 | 0.186 | 0.229 | 0.266 |
| Shortest delay step, worst of 30 mismatch samples, 10 uA (ns) | at least 0.05 | 0.159 | | | | |
| First read after a 2 us pause, worst tap (% of its delay) | at most 5 | 0.112 | 0.681 | 0.041 | 0.003 | 0.390 |
| `sae` level between reads (mV) | at most 100 | 0.13 | 0.06 | 0.57 | 0.09 | 0.17 |
| `sae` to precharge on again (ns) | at least 1.0 at ss_cold | 0.808 | 1.221 | 0.671 | 1.129 | 1.035 |
| Read slice, data column's earliest start after the replica's, sigma of 30 samples (delay steps) | at most 0.25 | 0.072 | 0.087 | 0.056 | 0.106 | 0.089 |
| Read slice, mean plus three sigma (delay steps) | at most 0.75 | 0.197 | 0.236 | 0.157 | 0.292 | 0.242 |

A blank cell is a corner the row does not run at. The delay line's mismatch row ran at tt only in that rehearsal, because its list of corners had been dropped by mistake; the list of all five is back for the next run. `signoff` draws the hold mismatch samples at tt, the write mismatch samples at ss_cold (slow, 1.6 V and -40 C, as the specification sets write margin) and the latch's mismatch samples at tt, ss_cold and fs_hot (where the macro's '0' margin is smallest), and it runs retention at tt (the specification sets it at 27 C). The write bench prints its nominal margin at every corner, but only the mismatch figure at ss_cold is judged. The latch rows hold at every corner with the read bitline at its extracted value (15.78 fF of wiring and about 3 fF of unselected read drains) and 30% either side. The step row holds 0.2 ns at the slow corners, where the single guard code must cover the read-time spread. The precharge row is twice the latch's resolution time at ss_cold.

The read slice puts one data column and the replica, each with its latch, on one `sae` from the delay line, on the extracted bitline wiring, and finds the earliest start at which each latch reads the discharge. With the sigma row, the mean-plus-three-sigma row holds mean plus four sigma under the one step that the guard code leaves. `make read_slice_code` adds one read at a fixed code, placed after `ren` as the timing control places it, and counts the samples that read the stored '0' as '1' (R4-1 in the table below). The runs at 8 uA and 12 uA of `ibias` (`make read_slice_bias`) were last made on the 60 kOhm line and have not been repeated on the present one.

### The drawn array (extracted)

`layout/ppn10t.tcl` draws `ppn10t` and `ppn10t_replica` under the kit's ordinary logic rules, 4.47 um by 3.92 um a cell. `layout/faintleak_array.tcl` tiles 16 rows of 16 data cells and the replica column beyond a `vss` strap. Rows are mirrored about shared rails, and word lines run across. Each column's bitlines run on metal 2 in the order `wbl`, `rbl`, `wblb`, so every read bitline lies between two write bitlines that are low through a read. `signoff run signoff/faintleak_array.toml` gives zero DRC errors in Magic and in the kit's KLayout deck and an LVS match in netgen (2720 devices and 83 ports) against `netlist/faintleak_array_lvs.spice`, the array's cells without wire estimates. It also gives a capacitance-only extraction and ends `SIGNOFF PASS faintleak_array` with the planted layout fault caught. These figures are from the CI run of afdc357, whose second configuration ended `SIGNOFF PASS faintleak_array`. Nothing under `layout/`, `xschem/` or `netlist/` has changed since, and the rehearsal of ac91d93 extracted the array again and simulated it in every bench that holds it.

| Figure | Value | Run |
|---|---|---|
| Area | 4974 um2 (78.99 um by 62.72 um with the implant overhang), 19.4 um2 a data bit | `signoff run signoff/faintleak_array.toml`, in the CI run |
| Read bitline wiring, data columns 0 to 14 / 15 / replica (fF) | 15.78 / 15.50 / 15.41, replica 2.2% under the data columns' mean (limit 5%) | `make bitlines` |
| Write bitline wiring, `wbl` / `wblb` (fF) | 13.38 to 13.50 / 22.31 to 23.03 | `make bitlines` |
| Array standby current, the larger of all '0' and all '1', tt / ss_cold / ff_hot / sf_cold / fs_hot (uA) | 0.0025 / 0.0019 / 0.0907 / 0.0019 / 0.0524 (limit 4), all '0' the larger at every corner | `standby` bench on the extraction, `signoff sim signoff/faintleak.toml standby --corner CORNER`; the checkerboard that the bench held before gave 0.0867 at ff_hot in the CI rehearsal |
| Array standby current, all '1', tt / ss_cold / ff_hot / sf_cold / fs_hot (uA) | 0.0025 / 0.0019 / 0.0824 / 0.0019 / 0.0516 | the same runs |

The estimate in `netlist/faintleak_array.spice` put 28.8 fF of wiring on each read bitline, so the drawn array is lighter than the benches assumed before. The picture is `doc/faintleak_array.png`.

![faintleak_array](doc/faintleak_array.png)

### Model against the transistors

The real-number model (`model/faintleak_model.sv`) times every read from parameters that the `model` bench measures in block runs at the same corner, and the bench holds it to a short macro run with the extracted array (calibration, two writes, two reads). The block runs are the timing control with its mode registers, the decoder replica and the core's loads (clk to `ren` and `start`, every delay-line tap), the delay line alone at codes 0 to 15 in turn (each code's tap to `sae` through the multiplexer and output buffer), a read slice on the extraction's own cells of row 0, data column 15 and the replica column (the earliest `sae` at which the replica and the data column pass, the latch outputs), and the extracted array at standby for the leakage. The model then runs March C- on those parameters, and on every ordered pair of the block runs at (-40 C, 125 C) x (1.6 V, 1.95 V) at the corner's process ("Temperature window after calibration" under `doc/`). The `model_lead` bench repeats the block runs without the standby run and gives the replica's lead over the slowest data column at the code the model calibrates to, so its planted fault reruns a few minutes a corner and not the whole model bench. Figures from the `model` bench in the CI rehearsal:

| Corner | Code, model / macro | Access, model / macro (ns) | Access error (%) | March C- errors | `t_replica` / `t_data` (ns) | Replica lead (steps) | Least window over the temperature and supply pairs (ns) | CPU, block runs / pairs / macro run (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 / 3 | 2.316 / 2.340 | 1.03 | 0 | 0.552 / 0.552 | 0.000 | 0.149 | 161 / 594 / 358 |
| ss_cold | 4 / 4 | 3.867 / 3.891 | 0.61 | 0 | 0.874 / 0.869 | -0.017 | 0.157 | 165 / 521 / 377 |
| ff_hot | 3 / 3 | 1.973 / 2.008 | 1.76 | 0 | 0.437 / 0.437 | 0.000 | 0.150 | 150 / 636 / 369 |
| sf_cold | 4 / 4 | 3.355 / 3.375 | 0.60 | 0 | 0.768 / 0.763 | -0.019 | 0.053 | 221 / 680 / 431 |
| fs_hot | 3 / 3 | 3.044 / 3.071 | 0.86 | 0 | 0.796 / 0.796 | 0.000 | 0.208 | 134 / 559 / 337 |

The model bench reads the array's leakage from the same standby deck as the `standby` bench, on KLU, so the two agree to 0.4%. The macro's access in the short run differs from the `macro` bench's by a few picoseconds, as the words and the addresses differ. A window is `sae` less `ren` at a code, and the replica passes where it is at least `t_replica`, so a few picoseconds of `t_replica` can move the code. That is why the slice holds the extraction's cells and not the schematic's, whose bitline discharged about 20 ps slower than the macro's ("Model's replica pass time 15 ps to 25 ps late against the macro" under `doc/failures/`).

The planted fault `mux_taps_swapped` swaps the multiplexer inputs of taps 1 and 2. The block runs time every code through the multiplexer, so the model calibrates on the swapped taps as the transistors do, and the fault is caught by the delay line's own row `dl_monotonic`, where code 2 comes out faster than code 1. The planted fault `replica_read_stack` draws and netlists the replica cell's read stack at twice a data cell's width. The block runs carry the fast replica into `t_replica`, and the model's row `replica_lead` (the slowest data column's window need less the replica's, at most a quarter of a delay step) fails on the model's own figures ("Temperature window after calibration" under `doc/`).

### Calibration logic

The calibration logic, `rtl/faintleak_ctrl.sv`, is checked three ways, none of which depends on a transistor corner. The self-checking bench `model/logic_tb.sv` runs the logic inside the model in Icarus and sets the replica's pass time itself, so that the first passing code is each of 0 to 15 in turn, then no code at all. It checks the four codes that each search tries, the final code (the first passing code plus one, or 15), `cal_done` within eight cycles of the release, a reset in mid-search, a pass left on `rep_q` from the read before, `we` with `re`, and accesses before `cal_done`. The reset test (`benches/reset.tcl`) starts the RTL and a gate netlist that Yosys makes from it on sky130_fd_sc_hd from power-up with every flip-flop unknown, and counts unknown output bits at every clock edge after the first reset. The stock OpenROAD flow on sky130hd (`flow/flow.tcl`) routes the logic and times the routed result at the slow (ss, -40 C, 1.6 V) and the fast (ff, -40 C, 1.95 V) standard-cell corners with a 5% derate. Its settings and port constraints are in "Calibration logic: layout flow and reset test" under `doc/`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Failures of the logic bench | 0 | 0 | `logic`, in the CI run |
| Unknown output bits after reset, RTL / gate netlist | 0 / 0 over 445 clock edges each | 0 | `reset`, in the CI run |
| Routing violations (router, antenna, KLayout DRC of the GDS) | 0 (0, 0, 0) | 0 | `flow`, in the CI run |
| Setup slack, worst of slow and fast | 0.199 ns, slow, `rep_q` to `code[0]` | at least 0 | `flow`, in the CI run |
| Hold slack, worst of slow and fast | 0.160 ns, fast, `release_sync[0]` to `release_sync[1]` | at least 0 | `flow`, in the CI run |
| Standard-cell area | 1547.7 um2 in 187 cells | | `flow`, in the CI run |

The flow times `rep_q` as arriving 7.5 ns after the rising edge, which covers a read that passes at code 14, the last code a search reads, at ss_cold and 8 uA. To meet that, the logic works out the next code for a pass and for a fail ahead of each read, and `rep_q` only picks between them ("Calibration logic missed setup in the stock flow" under `doc/failures/`).

### Runs for the review's findings

| Run | Corner | Result |
|---|---|---|
| DR1: each tap in the first read after a 2 us pause against the read before it (`delay_line`) | all five | at most 0.681% of the code's delay (ss_cold), limit 5% |
| DR2: shortest step between neighbouring codes, `ibias` 8 to 12 uA (`delay_line`) | ss_cold, sf_cold | 0.229 ns (sf_cold), limit 0.2 ns; every code slower than the one below at all five corners, by at least 0.183 ns (tt) |
| DR3: highest level of any unaddressed word line (`macro`) | all five | 20.1 mV (ff_hot), limit 300 mV |
| DR4: far-end `wl` closed before either write bitline has fallen 10% (`write_release`) | all five | 114.8 ps to spare (ff_hot) |
| DR5 and R3-3: both sense margins after calibration, as the latch decides (`macro`) | all five | '0' side 122.3 mV (sf_cold), limit 60 mV; '1' side 259.8 mV (ss_cold) |
| DR6: start with the read latch set, `rep_q` at 0 and `rst_n` released 20 ps before an edge (`upset`) | tt, ss_cold, sf_cold | same code as a clean reset and 0 bit errors at all three |
| DR7: reset 0.5 ns into a write, and a cycle with `we` and `re` (`reset_write`; `timing`) | tt; all five | 0 bit errors; 0 mode-gate errors |
| DR12: the model's code against the transistors' (`model`, row `model_code`) | all five | the same code at every corner, access within 1.76% (ff_hot) |
| DR13: `sae` to precharge on again (`timing`) | ss_cold | 1.221 ns, limit 1.0 ns (twice the latch's 499 ps resolution at ss_cold) |
| R2-1 and R3-4: calibration and writes at 1.95 V, reads after the supply settles at 1.6 V, every source following the supply (`supply_step_lower`, `supply_step_upper`) | ss_cold | 0 bit errors, '0' margin 167.9 mV and 169.2 mV in the two halves, limit 60 mV |
| R3-1 and R3-5: latch threshold and decisions with the bitline at its extracted value and 30% either side (`latch`) | all five | within 6.2 mV of `vref`, every decision right |
| R3-2: data read slice against the replica's on one `sae`, 30 fixed-seed samples (`read_slice`) | all five | sigma 0.056 (ff_hot) to 0.106 (sf_cold) delay steps, limit 0.25; mean plus three sigma at most 0.271 (sf_cold), limit 0.75 |
| R3-7 and R3-9: replica latch on the data `sae`, calibration time (`macro`) | all five | 0 bit errors, `cal_done` 6.05 cycles after release |
| R4-1: the read slice with one more read at the code that a -40 C calibration picks on fs (code 3), placed after `ren` as the timing control places it (`make read_slice_code`, 30 samples) | fs_hot | 7 of 30 samples read the stored '0' as '1' on the 60 kOhm line (commit 134d318); none on the present line, with at least 251 ps to spare |
| R4-1 and R5-5: the model calibrated at each of (-40 C, 125 C) x (1.6 V, 1.95 V) and read at every other (`model`, rows `temperature_window`, `temperature_march`) | all five processes | least window left 0.149 ns (tt) to 0.209 ns (fs), and 0.053 ns on sf against 0.114 ns, open; 0 March C- errors |
| R4-2: the model's replica lead over the slowest data column (`model_lead`, row `replica_lead`) | all five | 0 step or less; the planted `replica_read_stack` gives 0.516 step (ss_cold) and 0.715 step (fs_hot) against 0.25 |
| R4-4: a real sense latch started at 'pass' on `clr_rep_n` (`timing`, rows `replica_control`, `replica_clear`) | all five | 0 errors, the clear ends 0.290 ns (ff_hot) to 0.494 ns (ss_cold) before `sae` |
| R4-3: a fallback to ngspice's transient operating point voids a command bench's run, and the upset bench, the read slice and the model slice check their `.ic` start states (`standby`, `read_slice` with 2 samples, `model_blocks` of `benches/temperature.toml`) | tt | no fallback in these runs' logs; the read slice's figures the same as before the change, standby 0.00246 uA and `t_replica` 0.552 ns as in the CI rehearsal; each check stops a copy of its deck with one start state flipped; the upset bench's check was run on a small deck of the timing control and the replica latch, not on the whole bench |
| R4-7: every measure in a control loop set to -1 first and checked (`delay_line`, `delay_line_mismatch`, `latch`, `latch_mismatch`, `retention`, `timing`, `read_slice`), and the access measurement's tests with a worse first and a worse second read | tt | the same figures as before the change; a copy of each deck with one edge taken away stops with a message |

Open items, with their reasons, are listed in `signoff/pending`, which `signoff run` prints.

## Supply and temperature window after calibration

A code chosen at 1.95 V could strobe too early once the supply has settled at 1.6 V, because the word line, the read stack and the sampled latch slow down more than a delay line on a fixed current does. The two `supply_step` benches check that case at ss_cold. Each calibrates and writes eight words at 1.95 V, then lets the supply ramp to 1.6 V with no new reset, every pin source and `vref` following it, and reads its words back. With the delay line on a fixed bias, the reads returned zero bit errors with code 3, but the worst '0' margin fell to 8.7 mV. That is under the 60 mV of latch offset at four sigma that the sense window of faintleak-sram architecture, section Budgets, allows for.

The delay line once took a leg from `vdd` through a 60 kOhm resistor into its bias diode for this. That leg sped the line up with heat while the read slowed, so the line now takes most of each stage's current from an on-chip copy of the bit cell's read stack instead ("A code from a cold start that misreads at the hot end" under `doc/failures/`). The copy follows the supply as well, and the two `supply_step` rows still run at ss_cold.

The opposite step, calibration at 1.6 V and reads after the supply has risen to 1.95 V, was run outside CI with `signoff sim signoff/faintleak.toml supply_step_lower --corner ss_cold --at vdd=1.95 --at cal_vdd=1.6` (extracted array). It calibrates to code 4, one code later than a calibration at 1.95 V picks, and reads its eight words with zero bit errors, a '0' margin of 417.5 mV and 2.635 ns of access. So a rising supply only costs access time. The opposite step has not been run at the other corners.

A temperature change after calibration cannot be simulated on transistors, because ngspice holds one temperature for a whole run, so the model covers it. The model bench makes its block runs at -40 C and 125 C, each at 1.6 V and 1.95 V, at the corner's process, and the model calibrates at each point and runs March C- at every other (rows `temperature_window` and `temperature_march`, in CI). No system reset is needed after a change of temperature. At each process's own supply, the five-temperature study (`make temperature_window`, model, commit 7dc5403) leaves at least 0.150 ns (ff) over the slowest data column's need for a calibration at any of -40 C, 0 C, 27 C, 85 C and 125 C read at any other. The one case still short is on sf, a calibration at 125 C and 1.95 V read at -40 C and 1.6 V, where a falling supply slows the read more than the line, and it stands in `signoff/pending`. On transistors, the read slice at fs_hot with the code that a -40 C calibration picks (`make read_slice_code`) read the stored '0' as '1' in 7 of 30 samples with the 60 kOhm leg and in none with the present line. The tables and the runs are in "Temperature window after calibration" under `doc/`.

## Crossings

Each block's shortest bench also ran once, outside CI, at five crossings of the operating ranges that the sign-off corners leave out: ss at 125 C, ff at -40 C, ff at 125 C and 1.6 V, and each process against the opposite extreme of the passives. The record, with the command of each run, is in "Crossings of the operating ranges" under `doc/`. The hold, write and standby benches hold their rows at every crossing. On the design as it now stands, the delay line and the read slice at 12 uA meet every row at ss devices, 125 C and 1.6 V. There the fixed-bias line had missed the step row (0.192 ns against 0.2 ns) and the read slice's mean plus three sigma (0.91 step against 0.75). The latch and timing benches hold every row at every crossing on the current design, with the precharge row compared with twice the latch's own resolution at each crossing.

## Building and checking

```
make          # netlists, the calibration logic, then the macro bench at typical with its figures
make check    # netlists, the drawn array, the measurement tests, then signoff run on each configuration in signoff/
```

Outside CI, `make layout` draws the array into `build/layout/`, and `make bitlines` extracts it and prints each read bitline's capacitance beside its estimate. `make picture` redraws `doc/faintleak_array.png`, `make crossings` runs each block's shortest bench at the crossings of the operating ranges, and `make read_slice_bias` runs the read slice at 8 uA and 12 uA of `ibias`. `make temperature_window` runs the model bench's block runs at five temperatures of each process, two at a time, and the model on every pair of them. `make plot_runs` runs the hold and delay-line benches and the model's short sequence on the macro for the plots of "faintleak-sram datasheet" under `doc/`, and `make plots` draws them with gnuplot.

The project needs these tools on `PATH`: xschem, ngspice 45 with the `ivlng` code model for `d_cosim`, Icarus Verilog, Magic, Yosys, OpenROAD with OpenSTA (`sta`) and OpenROAD-flow-scripts (`$FLOW_HOME`, `/opt/orfs/flow` by default), KLayout, tclsh with tcltest, `flock` and `nice`, and `signoff`, the sign-off command installed on the machine. `PDK_ROOT` must hold sky130A (`/opt/pdk` by default). `.ci/run` installs the Debian packages it uses (make, tcl, rsync, util-linux), checks for the rest and runs `make check`. gnuplot, for `make plots` only, is not needed in CI. `make march` runs the model's March C- bench on a placeholder parameter file, and `make logic`, `make reset` and `make flow` run the logic bench, the reset test and the flow into `build/`.

`signoff` builds nothing. It runs the benches of `signoff/faintleak.toml` at every corner and holds each figure to the limits in `signoff/faintleak.limits.toml`. It checks the drawn array (DRC, LVS, extraction, the standby row on the extraction, the layout fault) against `signoff/faintleak_array.limits.toml`. Both limits files are copied unchanged from the project's locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

A whole `.ci/run` of the present design is meant to print `SIGNOFF OPEN faintleak` and then, as its last line, `SIGNOFF PASS faintleak_array`, as the rehearsal of 44d57e6 did. The last whole rehearsal, of 07deff6, ended `SIGNOFF FAIL faintleak` on an `upset` deck that has since been put back as it was, and no whole `.ci/run` of the present tree has been made (section Run times). We expect about 100 minutes of CI's 120. With the temperature row open and everything else met, `SIGNOFF OPEN` is not a sign-off.

## Run times

The rehearsal of 07deff6, in a fresh clone with an empty HOME on the 8-core machine with `signoff run -j 9` (`SIGNOFF_JOBS` in the Makefile), took the times below. A run of the whole macro holds 3.7 GB, so every such run goes through `scripts/run_deck.tcl` or the model bench, which wait for one of five lock files under `/tmp/faintleak-sram-locks`. Wall times are those of each run's folder with everything else running beside it, and a run that waits for a lock counts its wait. CPU is sampled from `/proc` every 2 s, so runs shorter than that are partly missed.

| Run | Wall time each | CPU in all (core-minutes) |
|---|---|---|
| `macro`, five corners at once | 39.0 (fs_hot) to 45.6 min (sf_cold), `minutes = 80` | 209 |
| `model`, five corners | 44 to 48 min with the wait for the macro's corner runs, 15 min for fs_hot | 70 |
| `model_lead`, five corners | 2.1 to 2.7 min | 9 |
| `upset` (3), `supply_step_lower`, `supply_step_upper`, `reset_write` | 13.6 to 16.2 min, and 24.8 min for `reset_write`, which waited for a slot | 88 |
| `read_slice`, 150 samples | 47 s on average | 95 |
| `delay_line_mismatch`, 150 samples | 33 s on average | 68 |
| `latch`, 15 runs | 188 s on average | 36 |
| `write`, 50 samples, and `write_release`, 5 runs | 4 s and 8 s on average | 2 |
| every other bench | | 19 |
| planted faults | | 25 |
| `signoff run signoff/faintleak.toml`, rows | 5,379 s (90 min) | |
| `signoff run signoff/faintleak.toml`, planted faults (all four caught) | 479 s (8 min) | |
| `.ci/run` whole, from a fresh clone | 5,870 s (98 min) to the end of the first configuration | 620 |

The rehearsal of 44d57e6 took 7,439 s for the whole `.ci/run` and 844 core-minutes. What changed is in "A CI run past its two hours" under `doc/failures/`.

That rehearsal did not end green. Its `upset` deck ran with device bypass after a pause at 1 ns, and in the macro decks ngspice reports that pause as a convergence failure, so the three `upset` runs were voided and the run stopped after the first configuration (`SIGNOFF FAIL faintleak`). The deck runs without bypass again, as in the rehearsal of 44d57e6, where its three runs took 19.9 to 21.9 minutes. In place of a second whole rehearsal, `signoff sim signoff/faintleak.toml upset` on the final tree met both upset rows at tt, ss_cold and sf_cold (code spread 0, no bit errors, tt access 2.3366 ns as in the rehearsal of 44d57e6) in about 19 minutes with the three at once, and `signoff run signoff/faintleak_array.toml` in the rehearsal's clone ended `SIGNOFF PASS faintleak_array` after 50 s. Every other row of that rehearsal gave the figures of the rehearsal of 44d57e6 to within 0.05 mV, 0.1 ps, 0.0002 step and 0.04% of the standby current, and the temperature row 0.0529 ns at sf_cold where it had 0.0527 ns.

While the corner runs last, the model bench's runs finish their block runs and pairs and then wait for a whole-macro slot, so about three cores stand idle from about 15 minutes to 40 minutes into the rows. The budget of 60 minutes for a whole run stands on the pending list (`run_budget`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells with their symbols (symbols are typed by `xschem/symbol.tcl`) |
| `layout/` | The Magic Tcl scripts that draw the bit cells and tile the array, the bitline capacitance report and the layout picture's script |
| `netlist/` | `faintleak_array` with estimated wire loads and without them for LVS (both typed by `gen_array.tcl`, committed beside it) and the hand-written `faintleak_core` |
| `rtl/` | `faintleak_ctrl.sv`, the calibration logic |
| `flow/` | The stock OpenROAD flow's settings, constraints and script for the calibration logic |
| `model/` | The real-number model of the macro and its March C- and logic benches |
| `benches/` | ngspice decks; the macro sequences and their schedules are typed by `stimulus.tcl`; `crossings.toml` adds the crossing corners for `make crossings`, `temperature.toml` the temperatures of `make temperature_window`, and `plots.toml` the datasheet's timing diagram for `make plot_runs` |
| `scripts/` | Measurements (`snm.tcl`, `macro_measure.tcl`), the model bench (`model_bench.tcl` with `temperature_points.tcl`, and `temperature_window.tcl`), the deck writer and lock of the command benches (`deck.tcl`, `run_deck.tcl`) and schematic generators |
| `tests/` | tcltest tests of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/` | The datasheet with its plots and their script, the design review table, the crossings record, the layout picture and a note on each design failure met |
