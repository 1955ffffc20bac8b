# Crossings of the operating ranges

The five sign-off corners pair each process corner with the temperature and supply that make it worst for one figure: slow devices at -40 C and 1.6 V for speed, fast devices at 125 C and 1.95 V for leakage, and the two skews for the bit cell. The corners they leave out can still break a block in ways the sign-off set does not show. Slow devices at 125 C give a faster read path but shorter delay steps than at -40 C, fast devices at 1.6 V switch with less overdrive while they leak most, and the kit's resistors and capacitors move independently of the transistors. So each block's shortest bench also runs once at five crossings, on nominal devices and outside CI (faintleak-sram architecture, section Benches and corners). A block that breaks at a crossing is mended and the case kept as a row, or it is listed as open.

The crossings are defined in `benches/crossings.toml`, which includes the sign-off configuration and adds these corners:

| Crossing | Devices | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| `ss_hot` | ss | 1.6 | 125 | high |
| `ff_cold` | ff | 1.95 | -40 | low |
| `ff_hot_low` | ff | 1.6 | 125 | low |
| `ff_rc_high` | ff | 1.95 | 125 | high |
| `ss_rc_low` | ss | 1.6 | -40 | low |

The two passive crossings differ from ff_hot and ss_cold only in the kit's resistor and capacitor corners. None of the benches below holds a kit resistor or capacitor (the wire loads are fixed estimates until extraction), so they repeat the ff_hot and ss_cold figures to the printed digit. They will tell more once extracted wires enter these benches. The latch and read-slice benches hold kit capacitors, and their crossing runs are below.

## How the figures were made

Every figure comes from the schematic: leaf cells netlisted from xschem by `make netlists` into `build/netlist/`, and the array from `netlist/faintleak_array.spice` with its estimated wire loads. Each bench ran once at each crossing with nominal devices:

```
signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0
```

with BENCH one of `hold`, `write`, `standby`, `delay_line` and `delay_line_mismatch`. A figure "meets" or "misses" the row of the same figure in `signoff/faintleak.toml` as `signoff sim` judges it. Rows that are judged only on mismatch samples are compared by hand and marked as such.

## Bit cell

`hold` bench, one `ppn10t` (schematic `xschem/ppn10t.sch`).

| Figure | Row | ss_hot | ff_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| `snm_mv` | `hold_snm`, at least 250 mV | 659.2, met | 728.5, met | 597.3, met | 663.7, met | 653.7, met |

`write` bench, one `ppn10t` with its `write_driver` and `row_driver` (schematics `xschem/ppn10t.sch`, `xschem/write_driver.sch`, `xschem/row_driver.sch`).

| Figure | Row | ss_hot | ff_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| `margin_mv` | `write_margin`, at least 300 mV on 50 mismatch samples at ss_cold | 671.7, above | 963.2, above | 719.5, above | 995.3, above | 635.2, above |
| `wl_release_ps` | `wl_release`, at least 0 ps | 289.3, met | 153.6, met | 194.4, met | 128.6, met | 397.9, met |
| `write_errors` | none | 0 | 0 | 0 | 0 | 0 |

The write margin row is judged on mismatch samples only, so these nominal margins are compared with its bound by hand. The lowest, 635.2 mV at ss_rc_low, is the ss_cold figure again. These runs were made while the margin and release circuits shared one deck. They are now two benches, `write` (margin) and `write_release` (release and write errors, row `write_states` at most 0), with the same circuits and figures.

## Array

`standby` bench, `faintleak_array` alone at standby levels (`netlist/faintleak_array.spice` with `xschem/ppn10t.sch` and `xschem/ppn10t_replica.sch`).

| Figure | Row | ss_hot | ff_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| `array_ua` | `standby`, at most 4 uA | 0.0170, met | 0.0034, met | 0.0647, met | 0.0768, met | 0.0018, met |

Fast devices at 1.6 V and 125 C leak 0.0647 uA, a little less than at 1.95 V (0.0768 uA), so the supply does not change the picture. Leakage stays about 50 times below the limit at every crossing.

## Delay line

`delay_line` bench, three lines at 8, 10 and 12 uA of `ibias` (schematic `xschem/delay_line.sch`). The tables below are of the line with a leg from `vdd` through a `res_high_po_0p35` resistor, which has since been replaced by a copy of the read stack ("A code from a cold start that misreads at the hot end" under `doc/failures/`). On the present line only ss_hot and ff_hot_low have been run, in the review of that change: shortest step 0.297 ns and 0.221 ns, `sae` between reads at most 0.34 mV. The other crossings have not been repeated. That line's bias took a leg from `vdd` through a `res_high_po_0p35` resistor, so that the strobe tracks the supply, and the passive crossings move it through the resistor's corner. The first table is of that line:

```
signoff sim benches/crossings.toml delay_line --corner ss_hot,ff_cold,ff_hot_low,ff_rc_high,ss_rc_low --samples 0 -j 1
```

| Figure | Row | ss_hot | ff_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| `step_min_ns` | `dl_monotonic`, at least 0.05 ns | 0.235, met | 0.160, met | 0.181, met | 0.189, met | 0.254, met |
| `step_min_ns` | `dl_step`, at least 0.2 ns, set at ss_cold and sf_cold | 0.235, met | 0.160, missed (fast devices) | 0.181, missed (fast devices) | 0.189, missed (fast devices) | 0.254, met |
| `first_tap_error_pct` | `dl_first_tap`, at most 5% | 0.0057, met | 0.0011, met | 0.011, met | 0.021, met | 0.020, met |
| `sae_rest_mv` | `dl_rest`, at most 100 mV | 0.106, met | 0.131, met | 0.336, met | 0.566, met | 0.062, met |
| `sae_rises_per_start` | `dl_single_sae`, exactly 1 | 1, met | 1, met | 1, met | 1, met | 1, met |
| `step_max_ns` | none | 0.283 | 0.188 | 0.209 | 0.225 | 0.316 |
| `tap0_ns` | none | 0.816 | 0.449 | 0.592 | 0.497 | 0.861 |
| `tap15_ns` | none | 4.840 | 3.191 | 3.672 | 3.781 | 5.219 |

`signoff sim` judges `dl_step` at every crossing, although the row is set at the slow corners, where the single guard code is sized against the read-time spread. At the three fast-device crossings it prints the row as missed, as it would at ff_hot (0.166 ns in CI, where the row does not run). These are outside the row's purpose and are kept here as printed. The slow-device crossing `ss_hot`, which missed the row on the fixed-bias line, now meets it with 0.235 ns. Every code is slower than the one below it at all five crossings, by at least 0.160 ns (ff_cold).

The table below is of the line on the fixed bias, before the leg was added, as first recorded:

| Figure | Row | ss_hot | ff_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| `step_min_ns` | `dl_monotonic`, at least 0.05 ns | 0.192, met | 0.170, met | 0.165, met | 0.171, met | 0.219, met |
| `step_min_ns` | `dl_step`, at least 0.2 ns, set at ss_cold and sf_cold | 0.192, **missed** | 0.170, missed (fast devices) | 0.165, missed (fast devices) | 0.171, missed (fast devices) | 0.219, met |
| `first_tap_error_pct` | `dl_first_tap`, at most 5% | 0.0023, met | 0.120, met | 0.0060, met | 0.060, met | 0.032, met |
| `sae_rest_mv` | `dl_rest`, at most 100 mV | 0.106, met | 0.131, met | 0.335, met | 0.566, met | 0.062, met |
| `sae_rises_per_start` | `dl_single_sae`, exactly 1 | 1, met | 1, met | 1, met | 1, met | 1, met |
| `step_max_ns` | none | 0.243 | 0.246 | 0.221 | 0.245 | 0.303 |
| `tap0_ns` | none | 0.762 | 0.465 | 0.571 | 0.481 | 0.820 |
| `tap15_ns` | none | 4.389 | 4.105 | 3.817 | 4.090 | 5.215 |

`signoff sim` judges `dl_step` at every crossing, although the row is set at the slow corners, where the single guard code is sized against the read-time spread. At the three fast-device crossings it prints the row as missed, as it would at ff_hot (0.171 ns in CI, where the row does not run). These are outside the row's purpose and are kept here as printed.

On that line the slow-device crossing `ss_hot` was a real miss. There the 12 uA line stepped from code 7 to code 8 in 0.192 ns, against 0.2 ns. The 8 uA and 10 uA lines kept 0.235 ns and 0.211 ns. With slow devices the plain inverters of the stages are faster at 125 C than at -40 C, so the step falls toward its starved part alone. The failure note "Delay line step under 0.2 ns at slow devices and 125 C" keeps the case.

Every code is slower than the one below it at all five crossings, by at least 0.165 ns (ff_hot_low).

`delay_line_mismatch` bench, one line at 10 uA reading every code once (schematic `xschem/delay_line.sch`).

| Figure | Row | ss_hot | ff_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| `step_min_ns` | `dl_monotonic_mismatch`, at least 0.05 ns on 30 mismatch samples at tt, ss_cold, ff_hot and fs_hot | 0.210, above | 0.194, above | 0.181, above | 0.194, above | 0.249, above |
| `step_max_ns` | none | 0.221 | 0.216 | 0.196 | 0.210 | 0.261 |
| `tap0_ns` | none | 0.779 | 0.488 | 0.584 | 0.502 | 0.847 |
| `tap15_ns` | none | 4.014 | 3.559 | 3.401 | 3.495 | 4.658 |

Its row, `dl_monotonic_mismatch`, is judged on 30 mismatch samples at tt, ss_cold, ff_hot and fs_hot, so these nominal figures are compared with its 0.05 ns bound by hand. For comparison, `signoff sim signoff/faintleak.toml delay_line_mismatch --corner CORNER` gives these worst samples:

| Corner | Nominal `step_min_ns` | Worst of 30 samples (ns) | Sample | Row |
|---|---|---|---|---|
| tt | 0.198 | 0.155 | 15 | met |
| ss_cold | 0.249 | 0.173 | 24 | met |
| ff_hot | 0.194 | 0.153 | 15 | met |
| fs_hot | 0.185 | 0.129 | 15 | met |
| sf_cold | 0.257 | 0.195 | 15 | not in the row, met by hand |

Sample 15 is the worst at four of the five corners. Mismatch takes 0.04 ns to 0.08 ns off the shortest nominal step. The shortest nominal step at a crossing is 0.181 ns (ff_hot_low), so a spread like the worst of these would still leave about 0.1 ns above the bound there. No mismatch samples were run at the crossings.

## Sense latch

`latch` bench, on the latch with its widened pairs and the supply-tracking delay line, one `sense_latch` with a precharged read bitline, `sae` from the delay line's output stage loaded by all 17 latches, the bitline at 13.3, 19 and 24.7 fF (schematics `xschem/sense_latch.sch`, `xschem/delay_line.sch`, `xschem/precharge.sch`):

```
signoff sim benches/crossings.toml latch --corner ss_hot,ff_cold,ff_hot_low,ff_rc_high,ss_rc_low --samples 0 -j 8
```

| Figure | Row | ss_hot | ff_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| `offset_mv`, bitline 13.3 / 19 / 24.7 fF | `latch_offset`, within 20 mV | 4.8 / 3.4 / 2.6, met | 8.1 / 6.5 / 5.3, met | 4.2 / 3.3 / 2.5, met | 5.5 / 4.3 / 3.5, met | 5.2 / 3.3 / 2.3, met |
| `q0_ok`, `q1_ok`, all three bitlines | `latch_zero`, `latch_one` | right | right | right | right | right |
| `resolve_ps` | none | 517 | 245 | 396 | 292 | 507 |

The largest threshold, 8.1 mV at ff_cold with the light bitline, stays inside the row. The first latch, before its pairs were widened, gave 12.5 mV there. The bench's MIM capacitors follow the kit's capacitor corner, so the two passive crossings are not repeats of ff_hot and ss_cold here, but they move the threshold by under 2 mV.

## Timing control

`timing` bench, on the supply-tracking delay line, `timing_ctrl` with the delay line and a precharge device (schematics `xschem/timing_ctrl.sch`, `xschem/dff.sch`, `xschem/delay_line.sch`, `xschem/precharge.sch`):

```
signoff sim benches/crossings.toml timing --corner ss_hot,ff_cold,ff_hot_low,ff_rc_high,ss_rc_low --samples 0 -j 5
```

| Figure | Row | ss_hot | ff_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|
| `read_pulses`, `write_pulses` | exactly 4 and 3 | 4, 3 | 4, 3 | 4, 3 | 4, 3 | 4, 3 |
| `gate_errors`, `replica_errors`, `reset_errors` | none allowed | 0 | 0 | 0 | 0 | 0 |
| `clr_rep_margin_ns` | `replica_clear`, at least 0 | 0.914 | 0.628 | 0.697 | 0.695 | 1.010 |
| `register_margin_ns` | `register_setup`, at least 0 | 0.393 | 0.192 | 0.285 | 0.198 | 0.500 |
| `sae_to_precharge_ns` | `precharge_return`, at least twice the latch's resolution time | 1.216 (twice 517 ps is 1.034) | 0.586 (0.490) | 0.885 (0.792) | 0.670 (0.584) | 1.217 (1.014) |

`signoff sim` prints `precharge_return` as missed at ff_cold, ff_hot_low and ff_rc_high because the row's bound of 1.0 ns is twice the latch's resolution at ss_cold and the row is set at ss_cold alone. Against twice the latch's own resolution at each crossing (from the latch runs above), precharge returns late enough at all five. Every other timing row is met.

## Read slice

The read slice ran at the crossing that missed a delay-line row on the fixed-bias line, with the 12 uA line, whose step is shortest there, and 30 fixed-seed mismatch samples, on the extracted bitline wiring of the drawn array. It ran first on the fixed-bias line with the first sampled latch, and again on the supply-tracking line with the widened latch, as the design now stands:

```
signoff sim benches/crossings.toml read_slice --corner ss_hot --at ibias_ua=12 -j 7
```

| Figure | Row | ss_hot, 12 uA, fixed-bias line and first latch | ss_hot, 12 uA, as now |
|---|---|---|---|
| `difference_steps`, sigma of 30 samples | `read_slice_spread`, at most 0.25 | about 0.33, missed | 0.155, met |
| `difference_steps`, mean plus three sigma | `read_slice_guard`, at most 0.75 | 0.908, missed | 0.423, met |
| `step_ps` | none | 152 to 176 over the samples | 189 at least |

On the design as it stands, one guard code covers the read-time spread at slow devices, 125 C and 1.6 V with 12 uA of bias. The failure note "One guard code short at slow devices, 125 C and 1.6 V" keeps the first case. The read slice has not been run at the other crossings.
