#!/usr/bin/env tclsh
# Types out xschem/delay_line.sch: run `tclsh scripts/delay_line_schematic.tcl` from the project root.
source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

# Sizes (um)
set bias_length 0.5
set diode_width 2.6
set supply_leg_length 53
set starve_n_width 1.65
set starve_p_width 4.95
set pbias_width 3
set switch_n 0.5
set switch_p 1
set plain_n 0.5
set plain_p 1
set pass_n 0.5
set pass_p 1
set buffer_n 0.5
set buffer_p 1

begin
foreach {direction net} {in start in code0 in code1 in code2 in code3 inout ibias out sae inout vdd inout vss} {
    port $direction $net
}

# Bias legs
nmos Mdiode 0 0 $diode_width $bias_length ibias ibias vss
nmos Mleg 200 0 1 $bias_length pbias ibias vss
pmos Mpdiode 400 0 $pbias_width $bias_length pbias pbias vdd
note 0 -120 "Diode and mirror legs at L=0.5 um. Both legs stay on with vdd, so the
bias nodes never have to recover before a read."

# Supply-tracking leg
resistor Rsupply 600 0 res_high_po_0p35 $supply_leg_length vdd ibias vss
note 600 -120 "About 60 kOhm from vdd adds (vdd - Vgs)/R to ibias in the diode, 11.6 uA at
1.6 V and 17.3 uA at 1.95 V at ss_cold, so the stages speed up with the supply as the
read path does. The diode is 2.6 um so that at fs_hot and 1.6 V, where Vgs is lowest
and the resistor adds most, the stages get the 16.5 uA of the fixed-bias line."

# Sixteen non-inverting stages
set in start
for {set i 0} {$i < 16} {incr i} {
    set x [expr {$i * 240}]
    pmos Mstage${i}_pstarve $x 400 $starve_p_width $bias_length stage${i}_ptop pbias vdd
    pmos Mstage${i}_pswitch $x 500 $switch_p 0.15 stage${i}_mid $in stage${i}_ptop
    nmos Mstage${i}_nswitch $x 600 $switch_n 0.15 stage${i}_mid $in stage${i}_nbottom
    nmos Mstage${i}_nstarve $x 700 $starve_n_width $bias_length stage${i}_nbottom ibias vss
    inverter stage${i}_plain $x 850 stage${i}_mid tap$i $plain_p $plain_n
    inverter tap${i}_buffer $x 1050 tap$i tap${i}_n $buffer_p $buffer_n
    set in tap$i
}

# The last tap sees the same load as the others
pmos Mtap15_load_p 3840 500 $switch_p 0.15 vdd tap15 vdd
nmos Mtap15_load_n 3840 600 $switch_n 0.15 vss tap15 vss
note 0 280 "Starving devices mirror 1.65 / 2.6 of the diode current on each side.
Switches and the plain inverter are minimum, so the starved edge sets the step.
Each tap feeds the multiplexer through its own inverter, so a selected pass gate
does not load the chain and slow one stage."

# Two 2-to-4 decoders: code1 and code0 pick a tap in each group of four, code3 and code2 pick the group
foreach {decoder low high} {tap_select 0 1 group_select 2 3} {
    set x [expr {$low * 480}]
    inverter code${low}_in $x 1200 code$low code${low}_n 1 0.5
    inverter code${high}_in [expr {$x + 240}] 1200 code$high code${high}_n 1 0.5
    for {set j 0} {$j < 4} {incr j} {
        set a [expr {$j & 1 ? "code$low" : "code${low}_n"}]
        set b [expr {$j & 2 ? "code$high" : "code${high}_n"}]
        set x [expr {($low * 2 + $j) * 240}]
        nand2 ${decoder}${j}_nand $x 1450 $a $b ${decoder}${j}_n 1 1
        inverter ${decoder}${j}_buffer $x 1800 ${decoder}${j}_n $decoder$j 1 0.5
    }
}

# Two-level multiplexer with a restoring inverter between the levels
for {set group 0} {$group < 4} {incr group} {
    for {set j 0} {$j < 4} {incr j} {
        set i [expr {4 * $group + $j}]
        passgate mux_tap$i [expr {$i * 240}] 2100 tap${i}_n group${group}_in tap_select$j tap_select${j}_n $pass_p $pass_n
    }
    set x [expr {$group * 960}]
    inverter group${group}_restore $x 2350 group${group}_in group${group}_out 3 1.5
    passgate mux_group$group [expr {$x + 240}] 2350 group${group}_out mux_out group_select$group group_select${group}_n $pass_p $pass_n
}
note 0 1980 "Pass gates of W=0.5 and 1 um. One inverter between the two levels
keeps the chain to two pass gates in series."

# Output buffer
inverter out_first 0 2700 mux_out sae_n 4 2
inverter out_last 240 2700 sae_n sae 16 8
note 0 2580 "The last inverter drives sae into 17 sense latches and
their wire, about 100 fF."

write [file join [file dirname [info script]] .. xschem delay_line.sch] scripts/delay_line_schematic.tcl
