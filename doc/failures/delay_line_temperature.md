# A code from a cold start that misreads at the hot end

## What failed

The model's temperature window showed that on fs a calibration at -40 C picks code 3, which leaves 0.031 ns over the slowest data column's need once the die is at 125 C. On transistors, the read slice at fs_hot with one more read at code 3, its start placed after `ren` as the timing control places it (`make read_slice_code`, 30 samples, the CI seed), read the stored '0' of the data column as '1' in 7 of the 30 samples. The worst sample needed 22.5 ps more than code 3 gives.

## Cause

The delay line sped up with heat while the read slowed. Two things made it do so.

- The supply leg of about 60 kOhm from `vdd` into the bias diode carries `(vdd - Vgs)/R`, and the diode's `Vgs` falls with heat, so the leg's current rose.
- The stage itself speeds up with heat at a constant bias current. At 10 uA, tt and 1.6 V, a stage took 470 ps at -40 C and 374 ps at 125 C. The starved node falls until the plain inverter's standard PMOS turns on, at about `vdd - |Vtp|`, and `|Vtp|` falls with heat, so the swing shrinks. At -40 C the plain inverter's output crossed its midpoint only once the starved node was down to 0.46 V, against 0.61 V at 125 C.

## Tries

Each try was a study deck, not kept in the project: a copy of the delay line's netlist with its legs switched by parameters, timed from `start` to `sae` at code 3, beside a replica cell read through a row driver, at (-40 C, 125 C) x (1.6 V, 1.95 V) on tt, fs, ff, sf and ss.

1. A copy of the read stack (two `nfet_01v8` at 0.42/0.35, gates at `vdd`) into the bias diode through a 2 um PMOS mirror. The copy's drain sat about 0.7 V up, where at 1.6 V its current rose 5% with heat, and the line still sped up by 14%.
2. The same copy through a 20 um PMOS mirror, so that its drain sits about 0.9 V up, near a read's bias. Its current now fell 19% at 1.6 V and 31% at 1.95 V, but the stage's own speed-up outweighed it and the line still sped up by 14%.
3. The plain inverter's ratio. With the standard PMOS at 0.42, 1, 2 and 4 um against an NMOS of 0.42 to 2 um, the stage at a constant 10 uA still sped up by 11% to 24% at 1.6 V.
4. A low-threshold PMOS (`pfet_01v8_lvt`, 1/0.35) in the plain inverter. At a constant 10 uA the stage now slowed by 10% at 1.6 V. With two read stacks in series into the bias diode through the 20 um mirror beside `ibias`, the model's window left over every ordered pair of (-40 C, 125 C) x (1.6 V, 1.95 V) rose to 0.328 ns on fs, but fell to 0.076 ns on ff, calibrated at 125 C and 1.95 V and read at -40 C and 1.6 V. The line tracked the supply too little, because the fixed `ibias` diluted the copy and the stage's swing grows with `vdd`.

## Fix

The line now runs on `ibias` and the read-stack copy, each through a diode of its own and a starving device of its own in every stage, with `ibias` setting 6% to 17% of each stage's current (10% at tt), with the low-threshold PMOS in each plain inverter. The model's figures for this design are in the `temperature` bench (row `temperature_window`).

The first build of this line did not recover between back-to-back reads at ss_cold and fs_hot: `sae` stayed at 1.65 V between reads in the `delay_line` bench and the long codes of fs_hot gave no delay. The low-threshold plain inverter trips late on a rising starved node, which the P side must then pull almost to `vdd`. Doubling the P-side starving devices to 9.9 um fixed it without any more static current, and the line now rests at under 1 mV at every corner.
