#!/usr/bin/env tclsh
# Types the pin stimulus of a macro bench and its schedule of expected reads.
# Usage: tclsh benches/stimulus.tcl SEQUENCE   (writes benches/SEQUENCE.stim.spice and benches/SEQUENCE.schedule)

set period 20e-9
set first_edge 20e-9
set edge 100e-12

proc edge_time {cycle} {
    global period first_edge
    return [expr {$first_edge + $cycle * $period}]
}

# Operations, one a cycle: {W addr data} {R addr} {WR addr data} {N}
proc write_all {phase {first 0} {count 16}} {
    set ops {}
    for {set word $first} {$word < $first + $count} {incr word} {
        lappend ops [list W $word [pattern $word $phase]]
    }
    return $ops
}

proc read_all {{first 0} {count 16}} {
    set ops {}
    for {set word $first} {$word < $first + $count} {incr word} {
        lappend ops [list R $word]
    }
    return $ops
}

# Cell (row, bit) holds (row + bit + phase) mod 2
proc pattern {word phase} {
    return [expr {(($word + $phase) % 2) ? 0x5555 : 0xAAAA}]
}

# R0, R1, W0, R2, W1, ..., R15, W14, W15: every word is read with the
# pattern of the phase before the inverse is written over it
proc alternating {phase} {
    set inverse [expr {1 - $phase}]
    set ops [list {R 0}]
    for {set word 1} {$word < 16} {incr word} {
        lappend ops [list R $word] [list W [expr {$word - 1}] [pattern [expr {$word - 1}] $inverse]]
    }
    lappend ops [list W 15 [pattern 15 $inverse]]
    return $ops
}

# Idle cycles
proc idle {count} {
    return [lrepeat $count N]
}

# Sequences: reset pulses (low and high times), the first cycle of the
# operations, the operations, and the cycles over which power is averaged.
# The search takes six cycles from a release of rst_n to cal_done (the
# calibration_time row holds it to eight), so the first access comes 7 cycles
# after each release; the logic refuses an access before cal_done, so a slower
# calibration shows as bit errors, not as a pass.
proc sequence {name} {
    global edge
    set settle 7
    set power_up [list 0 [edge_time 1.5]]
    set start [expr {int(ceil(1.5 + $settle))}]
    switch -- $name {
        macro {
            set ops [concat [write_all 0] [alternating 0] [read_all]]
            # R1 to W14, the 30 strictly alternating cycles
            set power [list 17 30]
            return [dict create resets [list $power_up] start $start ops $ops power $power both_patterns 1]
        }
        reset_write {
            # Reset 0.5 ns into the write of word 9, then a new calibration
            set ops {{W 5 0x1234} {R 5} {WR 6 0xBEEF} {W 9 0x5A5A}}
            set write_cycle [expr {$start + 3}]
            set release [expr {$write_cycle + 1.5}]
            set reset [list [expr {[edge_time $write_cycle] + 0.5e-9}] [edge_time $release]]
            set ops [concat $ops [idle [expr {int(ceil($release + $settle)) - $write_cycle - 1}]]]
            lappend ops {R 9} {R 6} {R 5}
            return [dict create resets [list $power_up $reset] start $start ops $ops]
        }
        supply_step_lower - supply_step_upper {
            # Calibrate and write eight words at one supply, then move the supply and
            # read them. The two halves of the array run as two benches side by side.
            set first [expr {$name eq "supply_step_lower" ? 0 : 8}]
            set ops [concat [write_all 0 $first 8] [idle 6] [read_all $first 8]]
            set ramp [list [edge_time [expr {$start + 8.5}]] [edge_time [expr {$start + 12.5}]]]
            return [dict create resets [list $power_up] start $start ops $ops ramp $ramp]
        }
        upset {
            # The first release 20 ps before a clock edge (pin at 50%), a second one mid-cycle,
            # and words written after the first calibration read back after the second
            set release [expr {[edge_time 2] - 20e-12 - $edge / 2}]
            set start [expr {int(ceil(2 + $settle))}]
            set ops {{W 3 0xA5C3} {W 12 0x3C5A} {R 3} {R 12}}
            set second [expr {$start + [llength $ops]}]
            set reset [list [edge_time [expr {$second - 0.5}]] [edge_time [expr {$second + 0.5}]]]
            set after [expr {int(ceil($second + 0.5 + $settle))}]
            set ops [concat $ops [idle [expr {$after - $second}]]]
            lappend ops {R 12} {R 3} {W 7 0x0FF0} {R 7}
            return [dict create resets [list [list 0 $release] $reset] start $start ops $ops calibrated [list $start $after]]
        }
        model {
            # Calibration and a write and a read at each end of the word lines, the
            # short transistor run that the model bench compares its model with
            set ops {{W 0 0x5555} {W 15 0xAAAA} {R 0} {R 15}}
            return [dict create resets [list $power_up] start $start ops $ops]
        }
        default {
            error "unknown sequence $name"
        }
    }
}

# Memory model for the expected data
proc expected_reads {ops start} {
    set memory [dict create]
    set reads {}
    set cycle $start
    foreach op $ops {
        lassign $op kind addr data
        switch -- $kind {
            W { dict set memory $addr $data }
            WR {
                dict set memory $addr $data
                if {[info exists last_read]} { lappend reads [list $cycle hold $last_read] }
            }
            R {
                if {![dict exists $memory $addr]} { error "read of word $addr before any write" }
                set last_read [dict get $memory $addr]
                lappend reads [list $cycle $addr [dict get $memory $addr]]
            }
        }
        incr cycle
    }
    return $reads
}

# Every word read once with the pattern and once with its inverse
proc check_both_patterns {reads} {
    set seen [dict create]
    foreach read $reads {
        lassign $read cycle addr data
        if {$addr ne "hold"} { dict lappend seen $addr $data }
    }
    for {set word 0} {$word < 16} {incr word} {
        set data [expr {[dict exists $seen $word] ? [dict get $seen $word] : {}}]
        if {[lsort -integer $data] ne [lsort -integer [list [pattern $word 0] [pattern $word 1]]]} {
            error "word $word is read with [llength $data] patterns, not once with each"
        }
    }
}

# PWL text for one pin from a list of (time, level) changes, levels 0 or 1.
# The source gives the level as a fraction of the supply and a B source scales
# it by v(vdd), so the pin follows a supply that moves during the run.
proc pwl {name node changes} {
    global edge
    set level [lindex $changes 0 1]
    set points [list 0 $level]
    foreach change [lrange $changes 1 end] {
        lassign $change time new
        if {$new == $level} continue
        lappend points [format %.6e $time] $level
        lappend points [format %.6e [expr {$time + $edge}]] $new
        set level $new
    }
    set text "v$name ${node}_level 0 pwl([join $points { }])\n"
    append text "b$name ${node}_src 0 v=v(${node}_level)*v(vdd)\n"
    append text "r$name ${node}_src $node 1k\n"
    return $text
}

proc write_sequence {name} {
    global period
    set plan [sequence $name]
    set start [dict get $plan start]
    set ops [dict get $plan ops]

    # Pin levels are set half a cycle ahead of the edge that registers them
    set pins [dict create rst_n [list {0 0}] we [list {0 0}] re [list {0 0}]]
    for {set bit 0} {$bit < 4} {incr bit} { dict set pins a$bit [list {0 0}] }
    for {set bit 0} {$bit < 16} {incr bit} { dict set pins din$bit [list {0 0}] }

    foreach reset [dict get $plan resets] {
        lassign $reset low high
        dict lappend pins rst_n [list $low 0] [list $high 1]
    }

    set cycle $start
    foreach op $ops {
        lassign $op kind addr data
        set time [edge_time [expr {$cycle - 0.5}]]
        set we [expr {$kind in {W WR}}]
        set re [expr {$kind in {R WR}}]
        dict lappend pins we [list $time $we]
        dict lappend pins re [list $time $re]
        if {$kind ne "N"} {
            for {set bit 0} {$bit < 4} {incr bit} {
                dict lappend pins a$bit [list $time [expr {($addr >> $bit) & 1}]]
            }
        }
        if {$we} {
            for {set bit 0} {$bit < 16} {incr bit} {
                dict lappend pins din$bit [list $time [expr {($data >> $bit) & 1}]]
            }
        }
        incr cycle
    }
    # Each read is judged up to 0.5 ns before the next edge, so the run ends just
    # before the edge that would follow the last operation
    set end [expr {[edge_time $cycle] - 0.2e-9}]
    if {[dict exists $plan power]} {
        lassign [dict get $plan power] first count
        set power_from [edge_time [expr {$start + $first}]]
        set power_to [edge_time [expr {$start + $first + $count}]]
    } else {
        set power_from [edge_time $start]
        set power_to [edge_time $cycle]
    }

    if {[dict exists $plan both_patterns]} {
        check_both_patterns [expected_reads $ops $start]
    }

    set folder [file dirname [info script]]
    set channel [open [file join $folder $name.stim.spice] w]
    puts $channel "* Generated by benches/stimulus.tcl $name, do not edit"
    puts $channel ".param tstop=[format %.6e $end]"
    puts $channel ".param power_from=[format %.6e $power_from] power_to=[format %.6e $power_to]"
    if {[dict exists $plan ramp]} {
        lassign [dict get $plan ramp] ramp_from ramp_to
        puts $channel ".param ramp_from=[format %.6e $ramp_from] ramp_to=[format %.6e $ramp_to]"
    }
    dict for {pin changes} $pins {
        puts -nonewline $channel [pwl $pin $pin [lsort -real -index 0 $changes]]
    }
    close $channel

    set channel [open [file join $folder $name.schedule] w]
    puts $channel "# Generated by benches/stimulus.tcl $name: period, first edge, every access (cycle, kind, address), the cycles by which calibration must be done, then each read (cycle, address, expected data) and each cycle in which dout must hold"
    puts $channel "period $period"
    puts $channel "first_edge [edge_time 0]"
    set cycle $start
    foreach op $ops {
        lassign $op kind addr
        if {$kind ne "N"} { puts $channel [format "access %d %s %d" $cycle $kind $addr] }
        incr cycle
    }
    if {[dict exists $plan calibrated]} {
        foreach cycle [dict get $plan calibrated] { puts $channel "calibrated $cycle" }
    }
    foreach read [expected_reads $ops $start] {
        lassign $read cycle addr data
        if {$addr eq "hold"} {
            puts $channel [format "hold %d 0x%04X" $cycle $data]
        } else {
            puts $channel [format "read %d %d 0x%04X" $cycle $addr $data]
        }
    }
    close $channel
}

foreach name $argv {
    write_sequence $name
}
