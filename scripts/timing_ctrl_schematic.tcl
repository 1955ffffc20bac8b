#!/usr/bin/env tclsh
# Types out xschem/timing_ctrl.sch: run `tclsh scripts/timing_ctrl_schematic.tcl` from the project root.
source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

# Delay elements (um)
set slow_p 0.42
set slow_n 0.42
set slow_length 0.5

# Inverters in series from in to out, one per column from x
proc chain {name x y in out count {wp 0.42} {wn 0.42} {length 0.5}} {
    set node $in
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $out : "${name}_$i"}]
        inverter ${name}_$i [expr {$x + ($i - 1) * 240}] $y $node $next $wp $wn $length
        set node $next
    }
}

begin
foreach {direction net} {in clk in rst_n in we in re in cal_done in cal_read in rd in wr in sae
        out rd_d out wr_d out pre_n out rpulse out wpulse out start out clr_rep_n
        inout vdd inout vss} {
    port $direction $net
}

# Mode gates ahead of the registers
inverter we_invert 0 0 we we_n 1 0.5
nand3 read_gate 240 0 re we_n cal_done read_gate_n 1 1.5
inverter cal_read_invert 560 0 cal_read cal_read_n 1 0.5
nand2 read_mode 800 0 read_gate_n cal_read_n rd_d 1 1
nand2 write_gate 1040 0 we cal_done write_gate_n 1 1
inverter write_mode 1280 0 write_gate_n wr_d 1 0.5

# Pulse a fixed delay after each rising clk edge
inverter clk_in 0 500 clk clk_n 1 0.5
chain clk_delay 240 500 clk_n clk_late 1
chain clk_stop 480 500 clk_late clk_stop_n 3
nand2 pulse_gate 1200 500 clk_late clk_stop_n pulse_n 1 1
inverter pulse_out 1440 500 pulse_n pulse 2 1
note 0 420 "The pulse starts after the mode registers' clk-to-q at every corner
and lasts three slow inverters, whatever clk does after its edge."

# Read latch, cleared after sae or by rst_n
nand3 read_set_gate 0 1000 pulse rd rst_n read_set_n 1 1.5
inverter read_set_out 320 1000 read_set_n read_set 1 0.5
inverter clear_replica 560 1000 read_set clr_rep_n 1 0.5
nor2 read_latch_q 800 1000 read_clear read_qb read_q 2 1
nor2 read_latch_qb 1040 1000 read_set read_q read_qb 2 1

# Precharge off, then rpulse and start
inverter precharge_out 1280 1000 read_qb pre_n 4 2
inverter precharge_sense 1520 1000 pre_n pre_sense_n 1 0.5
inverter start_out 1760 1000 pre_sense_n start 2 1
nor2 rpulse_gate 2000 1000 pre_sense_n sae rpulse 4 1
note 1200 900 "pre_n drives 17 precharge gates and their wire. rpulse and
start are taken from pre_n itself, so precharge is off before they rise."

# Clear a fixed time after sae
chain sae_delay 0 1500 sae sae_slow_n 1 0.42 0.42 0.7
chain sae_settle 240 1500 sae_slow_n sae_late_n 2 1 0.5 0.15
nand2 read_clear_gate 720 1500 sae_late_n rst_n read_clear 1 1
note 0 1420 "sae to precharge on is at least twice the sense latch's
resolution time at ss_cold, so the bitline holds while it decides."

# Write one-shot, ended by its own delay only
nand2 write_set_gate 0 2500 pulse wr write_set_n 1 1
inverter write_set_out 240 2500 write_set_n write_set 1 0.5
nor2 write_latch_q 480 2500 write_clear write_qb write_q 2 1
nor2 write_latch_qb 720 2500 write_set write_q write_qb 2 1
inverter wpulse_out 960 2500 write_qb wpulse 3 1.5
chain write_delay 0 3000 write_q write_clear 4 0.42 0.42 0.6
note 0 2920 "The write pulse lasts the four slow inverters plus the latch. Neither rst_n
nor clk can end it early, so a word is never left half-written."

write [file join [file dirname [info script]] .. xschem timing_ctrl.sch] scripts/timing_ctrl_schematic.tcl
