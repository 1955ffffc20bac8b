# faintleak-sram

faintleak-sram is a 256-bit SRAM hard macro (16 words of 16 bits) on SKY130 that times its own reads. It holds trim and fault-log words in an automotive sensor-hub chip and runs from 1.6 V to 1.95 V over -40 C to 125 C. Every data bit is a PPN 10T cell: two cross-coupled inverters, each a stack of two HVT PMOS over one NMOS, written through an NMOS access pair and read through a separate two-NMOS port onto a single-ended read bitline, so a read never disturbs the stored data.

A read strobes one StrongARM latch per column against `vref` (250 mV below `vdd`). Each latch samples its read bitline and `vref` through matched PMOS switches onto matched MIM capacitors and starts deciding only when `sae`, delayed through two inverters, reaches its tail, so its threshold does not depend on the bitline's capacitance. The strobe comes from a 4-bit current-starved delay line biased by `ibias`. After reset the calibration logic reads a replica column four times, finding by successive approximation the shortest code that reads the replica correctly, and adds one code of guard. The code is chosen afresh at each corner and each start, and `cal_done` rises at most eight cycles after reset is released.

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

The figures below are those of the last `.ci/run` (`make check`, which calls `signoff run` on `signoff/faintleak.toml` and `signoff/faintleak_array.toml`), read from the run's logs under `build/signoff/`, except the drawn array's own checks, which that run did not reach (see below). `signoff sim signoff/faintleak.toml BENCH --corner CORNER` runs one bench alone and gives the same figure. The array is drawn, and every bench that holds it (`macro`, `upset`, `reset_write`, `supply_step`, `standby`) simulates its capacitance-only extraction in place of the estimated wire loads. Everything else is the schematic: leaf cells netlisted from xschem and the core from its SPICE file, with estimated wire loads. Each table says which.

### Whole macro (extracted array)

The `macro` bench resets the macro, lets it calibrate, writes the checkerboard to all 16 words, then runs R0, R1, W0, R2, W1, ..., R15, W14, W15, which reads every checkerboard word before writing its inverse, and last reads all 16 words back, at 50 MHz with the address changing on every access. Access runs from `clk` at 50% to the last `dout` bit at 50% with 10 fF on each output. A margin is what the latch decides on: its sampled `vref` less its sampled bitline for a '0', the reverse for a '1', as the delayed tail clock rises through 10% of `vdd`.

| Corner | Bit errors | Access (ns) | Code | `cal_done` after release (cycles) | '0' margin (mV) | '1' margin (mV) | clk to ren / rwl / sae (ns) | Unaddressed word line (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2.3015 | 3 | 6.05 | 204.0 | 267.6 | 1.2357 / 1.3741 / 2.0021 | 12.5 |
| ss_cold | 0 | 3.6110 | 4 | 6.05 | 109.7 | 260.4 | 2.0419 / 2.2522 / 3.1699 | 6.6 |
| ff_hot | 0 | 1.9858 | 3 | 6.05 | 403.6 | 275.6 | 0.9545 / 1.0666 / 1.7318 | 19.9 |
| sf_cold | 0 | 3.3856 | 4 | 6.05 | 148.1 | 262.0 | 1.8827 / 2.0701 / 3.0120 | 6.5 |
| fs_hot | 0 | 3.0214 | 5 | 6.05 | 193.9 | 269.1 | 1.4734 / 1.6481 / 2.6117 | 14.9 |

Supply power over the 30 strictly alternating cycles at tt is 0.415 mW (limit 0.6 mW). The specification sets power at typical only; the same bench prints 0.711 mW at ff_hot (1.95 V, 125 C), 0.386 at fs_hot, 0.321 at ss_cold and 0.311 at sf_cold. The worst access, 3.611 ns at ss_cold, is inside the 5 ns limit. Access at tt, 2.30 ns, meets the 3.5 ns stretch. The worst '0' margin, 109.7 mV at ss_cold, covers four sigma of the latch's own offset (47.5 mV from the 11.9 mV sigma at tt below) with room to spare.

Against the first macro (estimated array, a latch that sampled only `vref`), access grew by 0.29 ns at tt and 0.62 ns at ss_cold. The sampled latch resolves 135 ps to 190 ps slower, its sampled node trails a falling bitline, and calibration now picks codes 3 to 5 where it picked 2 and 3. The extracted bitline (15.8 fF of wiring) is lighter than its 28.8 fF estimate, which gives back part of that.

### Cell and blocks (schematic)

| Figure | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Hold SNM, nominal devices (mV) | at least 250 | 708.9 | 653.7 | 663.7 | 531.6 | 663.1 |
| Hold SNM, worst of 50 mismatch samples (mV) | at least 150 | 605.3 | | | | |
| Write margin, nominal devices (mV) | | 820.4 | 635.2 | 995.3 | 770.9 | 581.0 |
| Write margin, worst of 50 mismatch samples (mV) | at least 300 | | 555.8 | | | |
| Far-end `wl` closed before a write bitline falls 10% (ps to spare) | at least 0 | 205.7 | 397.9 | 128.6 | 369.0 | 224.7 |
| Data retention voltage (mV) | at most 900 | 228.5 | | | | |
| Latch threshold against `vref`, bitline 13.3 / 19 / 24.7 fF (mV) | within 20 | 8.6 / 7.0 / 5.9 | 5.3 / 3.7 / 2.1 | 7.9 / 6.7 / 6.2 | 5.6 / 3.0 / 1.0 | 4.5 / 3.7 / 2.8 |
| Latch decisions 50 mV either side of `vref`, all three bitlines | both right | right | right | right | right | right |
| Latch threshold, sigma of 50 mismatch samples (mV) | at most 15 | 11.9 | 9.6 | | | |
| Latch resolution time (ps) | | 324 | 459 | 277 | 396 | 433 |
| Shortest delay step, `ibias` 8 to 12 uA (ns) | at least 0.2 at ss_cold and sf_cold, at least 0.05 at all five | 0.176 | 0.219 | 0.171 | 0.219 | 0.171 |
| Shortest delay step, worst of 30 mismatch samples, 10 uA (ns) | at least 0.05 | 0.155 | 0.173 | 0.153 | | 0.129 |
| First read after a 2 us pause, worst tap (% of its delay) | at most 5 | 0.005 | 0.032 | 0.060 | 0.037 | 0.006 |
| `sae` level between reads (mV) | at most 100 | 0.13 | 0.06 | 0.57 | 0.09 | 0.17 |
| `sae` to precharge on again (ns) | at least 0.92 at ss_cold | 0.808 | 1.224 | 0.673 | 1.136 | 1.036 |
| Read slice, data column's earliest start after the replica's, sigma of 30 samples (delay steps) | at most 0.25 | 0.167 | 0.173 | 0.138 | 0.176 | 0.254 (pending) |
| Read slice, mean plus three sigma (delay steps) | at most 0.75 | 0.434 | 0.474 | 0.370 | 0.500 | 0.682 |

A blank cell is a corner the row does not run at: `signoff` draws the hold mismatch samples at tt, the write mismatch samples at ss_cold (slow, 1.6 V and -40 C, as the specification sets write margin), the latch's mismatch samples at tt and ss_cold, and runs retention at tt (the specification sets it at 27 C). The write bench prints its nominal margin at every corner, but only the mismatch figure at ss_cold is judged. The latch rows hold at every corner with the read bitline at its extracted value (15.78 fF of wiring and about 3 fF of unselected read drains) and 30% either side. The step row holds 0.2 ns at the slow corners, where the single guard code must cover the read-time spread. The read slice puts one data column and the replica, each with its latch, on one `sae` from the delay line, on the extracted bitline wiring, and finds the earliest start at which each latch reads the discharge. With the sigma row, the mean-plus-three-sigma row holds mean plus four sigma under the one step that the guard code leaves. Outside CI, `make read_slice_bias` ran at ss_cold and fs_hot (the deck of commit 2494125, whose code runs were 3.5 ns and 6 ns long, the same search): at ss_cold the sigma is 0.152 step at 8 uA and 0.193 at 12 uA, with mean plus three sigma at most 0.534, all met; at fs_hot it is 0.233 at 8 uA (met) and 0.282 at 12 uA, with mean plus three sigma of 0.765, both missed and on the pending list (`guard_hot`). The other three corners have not been run at 8 and 12 uA.

### The drawn array (extracted)

`layout/ppn10t.tcl` draws `ppn10t` and `ppn10t_replica` under the kit's ordinary logic rules, 4.47 um by 3.92 um a cell, and `layout/faintleak_array.tcl` tiles 16 rows of 16 data cells and the replica column beyond a `vss` strap. Rows are mirrored about shared rails, word lines run across, and each column's bitlines run on metal 2 in the order `wbl`, `rbl`, `wblb`, so every read bitline lies between two write bitlines that are low through a read. `signoff run signoff/faintleak_array.toml` gives zero DRC errors in Magic and in the kit's KLayout deck, an LVS match in netgen (2720 devices and 83 ports) against `netlist/faintleak_array_lvs.spice`, the array's cells without wire estimates, and a capacitance-only extraction, ending `SIGNOFF PASS faintleak_array` with the planted layout fault caught. The last `.ci/run` stopped at the failure of the first configuration and did not reach this one, so these figures are from `signoff run signoff/faintleak_array.toml -j 2` run alone on the same tree (1 min 50 s).

| Figure | Value | Run |
|---|---|---|
| Area | 4974 um2 (78.99 um by 62.72 um with the implant overhang), 19.4 um2 a data bit | `signoff run signoff/faintleak_array.toml` |
| Read bitline wiring, data columns 0 to 14 / 15 / replica (fF) | 15.78 / 15.50 / 15.41, replica 2.2% under the data columns' mean (limit 5%) | `make bitlines` |
| Array standby current, tt / ss_cold / ff_hot / sf_cold / fs_hot (uA) | 0.0025 / 0.0018 / 0.0867 / 0.0019 / 0.0520 (limit 4) | `standby` bench on the extraction |

The estimate in `netlist/faintleak_array.spice` put 28.8 fF of wiring on each read bitline, so the drawn array is lighter than the benches assumed before. The picture is `doc/faintleak_array.png`.

![faintleak_array](doc/faintleak_array.png)

### Runs for the review's findings

| Run | Corner | Result |
|---|---|---|
| DR1: each tap in the first read after a 2 us pause against the read before it (`delay_line`) | all five | at most 0.060% of the code's delay (ff_hot), limit 5% |
| DR2: shortest step between neighbouring codes, `ibias` 8 to 12 uA (`delay_line`) | ss_cold, sf_cold | 0.219 ns (ss_cold), limit 0.2 ns; every code slower than the one below at all five corners, by at least 0.171 ns (ff_hot) |
| DR3: highest level of any unaddressed word line (`macro`) | all five | 19.9 mV (ff_hot), limit 300 mV |
| DR4: far-end `wl` closed before either write bitline has fallen 10% (`write`) | all five | 128.6 ps to spare (ff_hot) |
| DR5 and R3-3: both sense margins after calibration, as the latch decides (`macro`) | all five | '0' side 109.7 mV (ss_cold), limit 60 mV; '1' side 260.4 mV (ss_cold) |
| DR6: start with the read latch set, `rep_q` at 0 and `rst_n` released 20 ps before an edge (`upset`) | tt | same code as a clean reset (3), 0 bit errors |
| DR7: reset 0.5 ns into a write, and a cycle with `we` and `re` (`reset_write`; `timing`) | tt; all five | 0 bit errors; 0 mode-gate errors |
| DR13: `sae` to precharge on again (`timing`) | ss_cold | 1.224 ns, limit 0.92 ns (twice the sampled latch's 459 ps resolution at ss_cold) |
| R2-1 and R3-4: calibration and writes at 1.95 V, reads after the supply settles at 1.6 V, every source following the supply (`supply_step`) | ss_cold | 0 bit errors, code 3, '0' margin 8.7 mV against 60 mV (pending) |
| R3-1 and R3-5: latch threshold and decisions with the bitline at its extracted value and 30% either side (`latch`) | all five | within 8.6 mV of `vref`, every decision right |
| R3-2: data read slice against the replica's on one `sae`, 30 fixed-seed samples (`read_slice`) | all five | sigma 0.138 (ff_hot) to 0.254 (fs_hot, pending) delay steps, limit 0.25; mean plus three sigma at most 0.682 (fs_hot), limit 0.75 |
| R3-7 and R3-9: replica latch on the data `sae`, calibration time (`macro`) | all five | 0 bit errors, `cal_done` 6.05 cycles after release |

Open items, with their reasons, are listed in `signoff/pending`, which `signoff run` prints.

## Supply and temperature window after calibration

A code chosen at 1.95 V could strobe too early once the supply has settled at 1.6 V, because the word line, the read stack and the sampled latch slow down more than a delay line on a fixed current does. The `supply_step` bench checks exactly that case at ss_cold: calibration and all 16 writes at 1.95 V, then the supply ramps to 1.6 V with no new reset, every pin source and `vref` following it, and every word is read back. On the fixed-bias line the reads returned zero bit errors with code 3, but the worst '0' margin fell to 8.7 mV, against the 60 mV of latch offset at four sigma that the sense window of faintleak-sram architecture, section Budgets, allows for.

The delay line's bias diode now also takes a current from `vdd` through a 60 kOhm `res_high_po_0p35` resistor, so the stages speed up with the supply. At ss_cold its code 3 takes 1.40 times as long at 1.6 V as at 1.95 V, where the fixed-bias line took 1.30 times. With it, `signoff sim signoff/faintleak.toml supply_step --corner ss_cold` (extracted array) gives zero bit errors, code 3, a worst '0' margin of 101.8 mV and 3.589 ns of access at 1.6 V. The tables above are from the fixed-bias line. The runs of the new line, its sizing and the figures not yet repeated on it are in "'0' margin lost when the supply falls after calibration" under `doc/failures/`.

The opposite step (calibration at 1.6 V, reads at 1.95 V) has not been run on the new line. On the fixed-bias line it strobed later than needed, which only cost access time, but a line that sped up with the supply faster than the read path would strobe early there, so that case needs its own run.

A temperature change after calibration is not simulated yet, because ngspice holds one temperature for a whole run. The temperature window after which the system must reset the macro to recalibrate is therefore not set yet, and it stands on the pending list until the model bench covers it (calibration with one temperature's block figures, reads with another's). The stored words survive a reset, because calibration never writes.

## Crossings

Each block's shortest bench also ran once, outside CI, at five crossings of the operating ranges that the sign-off corners leave out (ss at 125 C, ff at -40 C, ff at 125 C and 1.6 V, and each process against the opposite extreme of the passives), with `make crossings`. The record is in "Crossings of the operating ranges" under `doc/`. Every row holds there except one: at ss devices, 125 C and 1.6 V the 12 uA delay line steps by 0.192 ns against 0.2 ns, and the read slice there gives mean plus three sigma of 0.91 step against 0.75, so one guard code does not cover the spread at that crossing. It is on the pending list as `guard_hot`, not mended yet. The latch and timing benches have not been run at the crossings.

## Building and checking

```
make          # netlists, the calibration logic, then the macro bench at typical with its figures
make check    # netlists, the drawn array, the measurement tests, then signoff run on each configuration in signoff/
```

Outside CI, `make layout` draws the array into `build/layout/`, `make bitlines` extracts it and prints each read bitline's capacitance beside its estimate, `make picture` redraws `doc/faintleak_array.png`, `make crossings` runs each block's shortest bench at the crossings of the operating ranges, and `make read_slice_bias` runs the read slice at 8 uA and 12 uA of `ibias`.

The project needs these tools on `PATH`: xschem, ngspice 45 with the `ivlng` code model for `d_cosim`, Icarus Verilog, Magic, tclsh with tcltest, and `signoff`, the sign-off command installed on the machine. `PDK_ROOT` must hold sky130A (`/opt/pdk` by default). `.ci/run` installs the Debian packages it uses (make, tcl, rsync), checks for the rest and runs `make check`.

`signoff` builds nothing. It runs the benches of `signoff/faintleak.toml` at every corner and holds each figure to the limits in `signoff/faintleak.limits.toml`, and it checks the drawn array (DRC, LVS, extraction, the standby row on the extraction, the layout fault) against `signoff/faintleak_array.limits.toml`. Both limits files are copied unchanged from the project's locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The last `.ci/run`, in a fresh clone with an empty HOME, ended `SIGNOFF FAIL faintleak (not signed off)` after 5881 s, with 35 of 45 spec items met. Seven of the ten failures are the model, logic-bench, reset-test and flow rows, whose benches are not built yet and which stand on the pending list. Three were new:
- `supply_step_margin` (8.7 mV against 60 mV) and `read_slice_spread` (0.254 step at fs_hot against 0.25) are real misses of the circuit as it now stands. Both were added to the pending list after that run, with their reasons.
- `read_slice_guard` was refused because `difference_steps` is negative at the lower end of its band, which `signoff` takes for a sign error unless the bench lists the figure in `as_printed`. The figure is signed on purpose (negative where the data column reads before the replica), so the bench now lists it. Its band tops at 0.682 step at fs_hot, under the 0.75 limit.

No whole `.ci/run` has been made since those three changes, so the verdict they should give (SIGNOFF OPEN) has not been seen yet. `signoff run signoff/faintleak_array.toml`, run alone on the final tree, ended `SIGNOFF PASS faintleak_array`.

## Run times

All times are from the last `.ci/run` in a fresh clone with an empty HOME, on the 8-core machine with `signoff run -j 5` (`SIGNOFF_JOBS` in the Makefile). Two read-slice runs outside CI shared the machine for its last 40 minutes, which may have slowed some read-slice samples.

| Run | Wall time each | CPU time in all |
|---|---|---|
| `macro`, tt / ss_cold / ff_hot / sf_cold / fs_hot, five at once | 44 / 47 / 44 / 47 / 42 min (`minutes = 90`) | 225 min |
| `upset`, tt | 15 min (`minutes = 60`) | 15 min |
| `reset_write`, tt | 14 min (`minutes = 60`) | 14 min |
| `supply_step`, ss_cold | 26 min (`minutes = 60`) | 26 min |
| `read_slice`, 150 samples (30 a corner) | 25 s to 176 s a sample, 48 s on average | 121 min |
| `delay_line_mismatch`, 120 samples | at most 19 s a sample | 30 min |
| `latch`, 15 runs (5 corners, 3 bitlines) | at most 126 s | 28 min |
| `write`, 5 corners and 50 samples | at most 16 s | 12 min |
| `delay_line`, `standby`, `timing`, `hold`, `retention`, `latch_mismatch` | at most 77 s each | 13 min |
| `signoff run signoff/faintleak.toml` | 5874 s (98 min) | about 490 min |
| `.ci/run` whole, from a fresh clone | 5881 s (98 min); the array's configuration, about 2 min more, was not reached | |

The budget of faintleak-sram architecture, section Benches and corners, is not met yet: it allows 35 minutes for each macro-level run with five at once (these take 42 to 47 minutes with the extracted array), 20 s for a read-slice sample, and 60 minutes for a whole CI run. A macro-level run holds about 3.7 GB, which is what sets five runs at once on 24 GB.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells with their symbols (symbols are typed by `xschem/symbol.tcl`) |
| `layout/` | The Magic Tcl scripts that draw the bit cells and tile the array, the bitline capacitance report and the layout picture's script |
| `netlist/` | `faintleak_array` with estimated wire loads and without them for LVS (both typed by `gen_array.tcl`, committed beside it) and the hand-written `faintleak_core` |
| `rtl/` | `faintleak_ctrl.sv`, the calibration logic |
| `benches/` | ngspice decks; the macro sequences and their schedules are typed by `stimulus.tcl`; `crossings.toml` adds the crossing corners for `make crossings` |
| `scripts/` | Measurements (`snm.tcl`, `macro_measure.tcl`) and schematic generators |
| `tests/` | tcltest tests of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/` | The design review table, the crossings record, the layout picture and a note on each design failure met |
