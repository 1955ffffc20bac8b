# Latch bench read its bitline slope from the wrong edge

## What failed

The first version of the latch bench for the sampled latch took the bitline's discharge rate from the second time `rbl` fell through `vdd - 0.2 V`, expecting that to be the second read. The placement runs then moved the second read by nanoseconds, `rbl` never discharged in it, and the offset search stalled.

## Cause

When `sae` falls at the end of a read, the sampling switch joins `rbl_s`, still at the sampled level, to the bitline that precharge has just restored. Charge sharing between the 35 fF sampling capacitor and the bitline pulls `rbl` down by a few hundred millivolts before precharge restores it again, and that dip was the second crossing. The same dip happens in the macro after every read, and precharge must restore it before the next one.

## Fix

The bench takes the second read's crossings only after 5.5 ns, where that read starts. It also places both reads by the secant of its own runs rather than by the first slope, and bisects the offset on the end of the discharge, keeping the levels reached at `sae`.

## Runs

`signoff sim signoff/faintleak.toml latch --corner tt` before and after the change.
