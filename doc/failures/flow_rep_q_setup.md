# Calibration logic missed setup in the stock flow

## What failed

The first run of the stock flow on sky130hd routed the calibration logic cleanly but left the path from `rep_q` to `code[3]` 30 ps short of setup at the slow corner (ss, -40 C, 1.6 V), with `rep_q` at 6 ns after the rising edge and the falling edge capturing it. Timing repair after placement, after the clock tree and after global routing each ended with the same three endpoints failing.

## Cause

The flow maps additions onto the platform's half and full adders. Three of them sat in series behind the `rep_q` multiplexer, and a `fa_2` alone took 0.95 ns at the slow corner. The logic from `rep_q` to the register took 4.35 ns where 4.32 ns were left, and resizing cannot split an adder cell.

## Fix

`ADDER_MAP_FILE` is left empty in `flow/config.mk`, as in the flow's own `gcd` design, so ABC maps the additions onto plain gates. The path then met setup with 0.204 ns to spare on the extracted layout. Freeing the resizer to change footprints instead (`MATCH_CELL_FOOTPRINT = 0`) left 0.03 ns in the flow's own report.

## Runs

`make -C $FLOW_HOME finish` on `flow/config.mk` and on trial copies of it, each judged by the flow's `6_finish.rpt`, then `signoff sim signoff/faintleak.toml flow --corner tt` on the fix.

## Second miss, at the latest rep_q

With `rep_q` at 7.5 ns, which covers a read that passes at code 14 at ss_cold and 8 uA, the same path missed setup by 1.36 ns in a trial run. `rep_q` selected `found + weight` or `found`, and the next code and the final code were then added up from that choice. The logic now forms both outcomes of each read ahead (`found_pass`, `code_pass`, `final_pass` and their `fail` twins) and `rep_q` picks between them last. In the gate netlist of the reset test, that multiplexer let the unknown `rep_q` of power-up through into the registers while the logic sat idle (788 unknown output bits), so `rep_q` is masked by the search state before it selects. The flow then met setup with 0.199 ns to spare at the slow corner, with `rep_q` at 7.5 ns, and the reset test and the logic bench gave zero unknown bits and zero failures. The planted logic fault was redrawn against the new code.
