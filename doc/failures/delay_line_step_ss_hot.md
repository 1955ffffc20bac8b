# Delay line step under 0.2 ns at slow devices and 125 C

## What failed

At the crossing of slow devices with 125 C and 1.6 V (`ss_hot` in the crossings configuration), the `delay_line` bench gives a shortest step of 0.192 ns against the 0.2 ns of row `dl_step`. The step from code 7 to code 8 on the 12 uA line is the short one. The 8 uA and 10 uA lines keep at least 0.235 ns and 0.211 ns, and every code is still slower than the one below (row `dl_monotonic` is met).

## Cause

The row is set at ss_cold and sf_cold, where the stages are slowest. With slow devices at 125 C the plain inverter of each stage and the tap inverters are faster than at -40 C, so each step shrinks toward the starved part alone, which is shortest at the top of the `ibias` range. In the same bench the shortest step of the 10 uA line is 0.241 ns with slow devices at -40 C (the `ss_rc_low` crossing, which repeats ss_cold) and 0.211 ns at 125 C, and that of the 12 uA line is 0.219 ns and 0.192 ns.

## Fix

The supply-tracking leg of the bias, added for the supply step, mends this too. The diode now carries `ibias` plus a current from `vdd` through a 60 kOhm resistor, and it was widened to 2.6 um, so at 1.6 V the stages run on less current than before at every corner but fs_hot. At ss_hot the shortest step over 8 to 12 uA is now 0.235 ns against the row's 0.2 ns, and the read slice there meets both of its rows (see "Crossings of the operating ranges" under `doc/`).

## Runs

`signoff sim benches/crossings.toml delay_line --corner ss_hot --samples 0` and `--corner ss_rc_low`, schematic. The per-line steps come from the measures in the run logs. After the fix, `signoff sim benches/crossings.toml delay_line --corner ss_hot,ff_cold,ff_hot_low,ff_rc_high,ss_rc_low --samples 0 -j 1`, schematic.
