#!/usr/bin/env tclsh
# Types out xschem/delay_line.sch: run `tclsh scripts/delay_line_schematic.tcl` from the project root.
source [file join [file dirname [info script]] schematic.tcl]
namespace import schematic::*

# Sizes (um)
set bias_length 0.5
set diode_width 2.6
set leg_width 0.42
set track_leg_width 1
set starve_bias_width 0.5
set track_width 0.42
set track_length 0.35
set track_mirror_width 20
set starve_n_width 1.65
set starve_p_width 9.9
set pbias_width 3
set switch_n 0.5
set switch_p 1
set plain_n 0.5
set plain_length 0.35
set plain_p 1
set pass_n 0.5
set pass_p 1
set buffer_n 0.5
set buffer_p 1

begin
foreach {direction net} {in start in code0 in code1 in code2 in code3 inout ibias out sae inout vdd inout vss} {
    port $direction $net
}

# Bench bias
nmos Mdiode 0 0 $diode_width $bias_length ibias ibias vss
nmos Mleg 200 0 $leg_width $bias_length pbias ibias vss
pmos Mpdiode 400 0 $pbias_width $bias_length pbias pbias vdd
note 0 -120 "Diode and mirror legs at L=0.5 um. Every leg stays on with vdd, so the
bias nodes never have to recover before a read."

# Read-stack copy
nmos Mtrack0 600 0 $track_width $track_length track_drain vdd track1
nmos Mtrack1 600 100 $track_width $track_length track1 vdd track2
nmos Mtrack2 600 200 $track_width $track_length track2 vdd track3
nmos Mtrack3 600 300 $track_width $track_length track3 vdd vss
pmos Mtrack_diode 800 0 $track_mirror_width $bias_length track_drain track_drain vdd
pmos Mtrack_mirror 1000 0 $track_mirror_width $bias_length track_bias track_drain vdd
nmos Mtrack_bias 1200 0 $diode_width $bias_length track_bias track_bias vss
nmos Mtrack_leg 1400 0 $track_leg_width $bias_length pbias track_bias vss
note 600 -200 "Two read stacks in series (0.42/0.35 as in the bit cell, gates at vdd)
draw 15 uA to 45 uA over the corners, 0.30 to 0.46 of one read stack at its
sense point. A 1:1 mirror hands it to a diode of its own, so ibias sets only
6% to 17% of each stage's current (10% at tt) and the stages slow with heat,
NMOS process and a falling supply as a read does. The four devices run in
triode with their drain 0.37 V to 1.07 V up, one PMOS diode drop below vdd."

# Sixteen non-inverting stages
set in start
for {set i 0} {$i < 16} {incr i} {
    set x [expr {$i * 240}]
    pmos Mstage${i}_pstarve $x 400 $starve_p_width $bias_length stage${i}_ptop pbias vdd
    pmos Mstage${i}_pswitch $x 500 $switch_p 0.15 stage${i}_mid $in stage${i}_ptop
    nmos Mstage${i}_nswitch $x 600 $switch_n 0.15 stage${i}_mid $in stage${i}_nbottom
    nmos Mstage${i}_nstarve $x 700 $starve_bias_width $bias_length stage${i}_nbottom ibias vss
    nmos Mstage${i}_ntrack [expr {$x + 120}] 700 $starve_n_width $bias_length stage${i}_nbottom track_bias vss
    mos Mstage${i}_plain_p $x 850 pfet_01v8_lvt $plain_p $plain_length tap$i stage${i}_mid vdd vdd
    nmos Mstage${i}_plain_n $x 950 $plain_n 0.15 tap$i stage${i}_mid vss
    inverter tap${i}_buffer $x 1050 tap$i tap${i}_n $buffer_p $buffer_n
    set in tap$i
}

# The last tap sees the same load as the others
pmos Mtap15_load_p 3840 500 $switch_p 0.15 vdd tap15 vdd
nmos Mtap15_load_n 3840 600 $switch_n 0.15 vss tap15 vss
note 0 280 "Starving devices mirror 0.5 / 2.6 of ibias and 1.65 / 2.6 of the copy on each side.
Switches and the plain inverter's NMOS are minimum, so the starved edge sets the step.
The plain inverter's PMOS is low-threshold: with a standard one its trip point
follows |Vtp| at 1.6 V, and the stage sped up by a fifth from -40 C to 125 C at
constant bias current.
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
