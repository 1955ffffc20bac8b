# Delay line step under 0.2 ns at slow devices and 125 C

## What failed

At the crossing of slow devices with 125 C and 1.6 V (`ss_hot` in the crossings configuration), the `delay_line` bench gives a shortest step of 0.192 ns against the 0.2 ns of row `dl_step`. The step from code 7 to code 8 on the 12 uA line is the short one. The 8 uA and 10 uA lines keep at least 0.235 ns and 0.211 ns, and every code is still slower than the one below (row `dl_monotonic` is met).

## Cause

The row is set at ss_cold and sf_cold, where the stages are slowest. With slow devices at 125 C the plain inverter of each stage and the tap inverters are faster than at -40 C, so each step shrinks toward the starved part alone, which is shortest at the top of the `ibias` range. In the same bench the shortest step of the 10 uA line is 0.241 ns with slow devices at -40 C (the `ss_rc_low` crossing, which repeats ss_cold) and 0.211 ns at 125 C, and that of the 12 uA line is 0.219 ns and 0.192 ns.

## Fix

Not mended yet. Lengthening the step at high bias (for example a starving ratio below 1.65) also lengthens every code and must be weighed against the access budget. The read slice at this crossing, in steps of the line, tells whether the single guard code still covers the read-time spread there. It has not been run at the crossings.

## Runs

`signoff sim benches/crossings.toml delay_line --corner ss_hot --samples 0` and `--corner ss_rc_low`, schematic. The per-line steps come from the measures in the run logs.
