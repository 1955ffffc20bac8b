#!/usr/bin/env tclsh
# Figures of a macro bench run from its schedule and saved waveforms.
# Usage: tclsh scripts/macro_measure.tcl SCHEDULE WAVES

source [file join [file dirname [info script]] waves.tcl]

proc read_schedule {path} {
    if {![file exists $path]} { error "no schedule $path" }
    set channel [open $path r]
    set schedule [dict create accesses {} reads {} holds {} calibrated {}]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [split $line]
        switch -- [lindex $words 0] {
            period - first_edge {
                if {[llength $words] != 2 || ![string is double -strict [lindex $words 1]]} {
                    close $channel; error "$path line $number: '$line'"
                }
                dict set schedule [lindex $words 0] [lindex $words 1]
            }
            access {
                lassign $words - cycle kind addr
                if {[llength $words] != 4 || ![string is integer -strict $cycle] || $kind ni {W R WR}
                    || ![string is integer -strict $addr] || $addr < 0 || $addr > 15} {
                    close $channel; error "$path line $number: '$line'"
                }
                dict lappend schedule accesses [list $cycle $kind $addr]
            }
            read {
                lassign $words - cycle addr data
                if {[llength $words] != 4 || ![string is integer -strict $cycle]
                    || ![string is integer -strict $addr] || ![string is integer -strict $data]} {
                    close $channel; error "$path line $number: '$line'"
                }
                dict lappend schedule reads [list $cycle $addr [expr {$data}]]
            }
            calibrated {
                lassign $words - cycle
                if {[llength $words] != 2 || ![string is integer -strict $cycle]} {
                    close $channel; error "$path line $number: '$line'"
                }
                dict lappend schedule calibrated $cycle
            }
            hold {
                lassign $words - cycle data
                if {[llength $words] != 3 || ![string is integer -strict $cycle] || ![string is integer -strict $data]} {
                    close $channel; error "$path line $number: '$line'"
                }
                dict lappend schedule holds [list $cycle [expr {$data}]]
            }
            default { close $channel; error "$path line $number: '$line'" }
        }
    }
    close $channel
    foreach key {period first_edge} {
        if {![dict exists $schedule $key]} { error "$path gives no $key" }
    }
    if {[llength [dict get $schedule reads]] == 0} { error "$path lists no read" }
    return $schedule
}

# Margin of one latch in [from, to): its sampled bitline less its sampled
# reference at the instant the delayed tail clock rises through 10% of vdd,
# which is what the latch decides on
proc latch_margin {waves bit from to} {
    set times [column $waves time]
    set prefix xcore.xsl$bit
    set start [expr {0.1 * [value_at $times [column $waves vdd] $from]}]
    set rise [crossings $times [column $waves $prefix.sae_d] $start $from $to rise]
    if {[llength $rise] == 0} { error "$prefix.sae_d never rises through 10% of vdd after [format %.4g $from] s" }
    set t [lindex $rise 0]
    return [expr {[value_at $times [column $waves $prefix.rbl_s] $t] - [value_at $times [column $waves $prefix.vref_s] $t]}]
}

# One read: errors, access, margins and control delays
proc measure_read {waves schedule read} {
    lassign $read cycle addr expected
    set period [dict get $schedule period]
    set edge [expr {[dict get $schedule first_edge] + $cycle * $period}]
    set times [column $waves time]
    set half [expr {[value_at $times [column $waves vdd] $edge] / 2.0}]

    set clk [crossings $times [column $waves clk] $half [expr {$edge - 0.5e-9}] [expr {$edge + 1e-9}] rise]
    if {[llength $clk] != 1} { error "cycle $cycle: [llength $clk] rising clock edges near [format %.3g $edge] s" }
    set t_clk [lindex $clk 0]
    set window_end [expr {$edge + $period - 0.5e-9}]

    set result [dict create errors 0 access 0.0 moved 0 margin0 Inf margin1 Inf]
    foreach {name signal} {ren xcore.ren rwl xcore.rwl$addr sae xcore.sae} {
        set signal [subst $signal]
        set rise [crossings $times [column $waves $signal] $half $t_clk $window_end rise]
        if {[llength $rise] == 0} { error "cycle $cycle: $signal never rises" }
        dict set result $name [expr {[lindex $rise 0] - $t_clk}]
    }

    for {set bit 0} {$bit < 16} {incr bit} {
        set want [expr {($expected >> $bit) & 1}]
        set dout [column $waves dout$bit]
        set got [expr {[value_at $times $dout $window_end] > $half}]
        if {$got != $want} { dict incr result errors }
        set moves [crossings $times $dout $half $t_clk $window_end]
        if {[llength $moves]} {
            dict incr result moved
            dict set result access [expr {max([dict get $result access], [lindex $moves end] - $t_clk)}]
        }
        set margin [latch_margin $waves $bit $t_clk $window_end]
        if {$want} {
            dict set result margin1 [expr {min([dict get $result margin1], $margin)}]
        } else {
            dict set result margin0 [expr {min([dict get $result margin0], -$margin)}]
        }
    }
    return $result
}

# A cycle in which dout must keep the last read word: every bit that moves or ends wrong is an error
proc measure_hold {waves schedule hold} {
    lassign $hold cycle expected
    set period [dict get $schedule period]
    set edge [expr {[dict get $schedule first_edge] + $cycle * $period}]
    set times [column $waves time]
    set half [expr {[value_at $times [column $waves vdd] $edge] / 2.0}]
    set errors 0
    for {set bit 0} {$bit < 16} {incr bit} {
        set dout [column $waves dout$bit]
        set want [expr {($expected >> $bit) & 1}]
        set got [expr {[value_at $times $dout [expr {$edge + $period - 0.5e-9}]] > $half}]
        set moves [crossings $times $dout $half $edge [expr {$edge + $period}]]
        if {$got != $want || [llength $moves]} { incr errors }
    }
    return $errors
}

# Highest level of any word line but the addressed one, over every access cycle
proc unaddressed_peak {waves schedule} {
    set period [dict get $schedule period]
    set times [column $waves time]
    set worst 0.0
    foreach access [dict get $schedule accesses] {
        lassign $access cycle kind addr
        set edge [expr {[dict get $schedule first_edge] + $cycle * $period}]
        for {set row 0} {$row < 16} {incr row} {
            if {$row == $addr} continue
            foreach line [list xcore.wl$row xcore.rwl$row] {
                set worst [expr {max($worst, [peak $times [column $waves $line] $edge [expr {$edge + $period}]])}]
            }
        }
    }
    return $worst
}

# Calibration code and cal_done at one time
proc calibration_state {waves time} {
    set times [column $waves time]
    set half [expr {[value_at $times [column $waves vdd] $time] / 2.0}]
    set code 0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {[value_at $times [column $waves code$bit] $time] > $half} { incr code [expr {1 << $bit}] }
    }
    return [list $code [expr {[value_at $times [column $waves cal_done] $time] > $half}]]
}

# Longest time from a release of rst_n to the rise of cal_done, in cycles
proc calibration_cycles {waves schedule} {
    set times [column $waves time]
    set half [expr {[value_at $times [column $waves vdd] [lindex $times 0]] / 2.0}]
    set releases [crossings $times [column $waves rst_n] $half [lindex $times 0] [lindex $times end] rise]
    if {[llength $releases] == 0} { error "rst_n is never released" }
    set done [column $waves cal_done]
    set worst 0.0
    foreach release $releases {
        if {[value_at $times $done $release] > $half} {
            error "cal_done is high when rst_n is released at [format %.4g $release] s"
        }
        set rise [crossings $times $done $half $release [lindex $times end] rise]
        if {[llength $rise] == 0} { error "cal_done never rises after the release at [format %.4g $release] s" }
        set worst [expr {max($worst, ([lindex $rise 0] - $release) / [dict get $schedule period])}]
    }
    return $worst
}

proc measure_macro {schedule_path waves_path} {
    set schedule [read_schedule $schedule_path]
    set waves [read_waves $waves_path]
    set needed {clk vdd rst_n cal_done code0 code1 code2 code3 xcore.sae xcore.ren}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend needed dout$bit xcore.wl$bit xcore.rwl$bit xcore.xsl$bit.rbl_s xcore.xsl$bit.vref_s xcore.xsl$bit.sae_d
    }
    foreach name $needed { column $waves $name }
    set totals [dict create errors 0 access 0.0 moved 0 margin0 Inf margin1 Inf ren 0.0 rwl 0.0 sae 0.0]
    foreach read [dict get $schedule reads] {
        set one [measure_read $waves $schedule $read]
        dict incr totals errors [dict get $one errors]
        dict incr totals moved [dict get $one moved]
        foreach key {access ren rwl sae} {
            dict set totals $key [expr {max([dict get $totals $key], [dict get $one $key])}]
        }
        foreach key {margin0 margin1} {
            dict set totals $key [expr {min([dict get $totals $key], [dict get $one $key])}]
        }
    }

    foreach hold [dict get $schedule holds] {
        dict incr totals errors [measure_hold $waves $schedule $hold]
    }

    # Code and cal_done 1 ns ahead of each edge by which calibration must be done, else at the end
    set times [column $waves time]
    set points {}
    foreach cycle [dict get $schedule calibrated] {
        lappend points [expr {[dict get $schedule first_edge] + $cycle * [dict get $schedule period] - 1e-9}]
    }
    if {[llength $points] == 0} { lappend points [lindex $times end] }
    set codes {}
    set done 1
    foreach time $points {
        lassign [calibration_state $waves $time] code ready
        lappend codes $code
        set done [expr {$done && $ready}]
    }
    set code [lindex $codes end]
    set spread [expr {[tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]}]

    set lines {}
    lappend lines "reads = [llength [dict get $schedule reads]]"
    lappend lines "bit_errors = [dict get $totals errors]"
    # Access is timed on the output bits that move, so a run in which none moves
    # has no access figure at all, not an access of zero
    if {[dict get $totals moved]} {
        lappend lines [format "access_ns = %.4f" [expr {[dict get $totals access] * 1e9}]]
    }
    lappend lines [format "margin0_mv = %.1f" [expr {[dict get $totals margin0] * 1e3}]]
    lappend lines [format "margin1_mv = %.1f" [expr {[dict get $totals margin1] * 1e3}]]
    lappend lines [format "sense_margin_mv = %.1f" [expr {min([dict get $totals margin0], [dict get $totals margin1]) * 1e3}]]
    lappend lines "cal_code = $code"
    lappend lines "cal_done = $done"
    lappend lines [format "cal_cycles = %.2f" [calibration_cycles $waves $schedule]]
    # Code 15 is never read, so it comes from k = 14 or from no pass at all
    lappend lines "cal_code_top = [expr {$code == 15}]"
    lappend lines "code_spread = $spread"
    lappend lines [format "clk_ren_ns = %.4f" [expr {[dict get $totals ren] * 1e9}]]
    lappend lines [format "clk_rwl_ns = %.4f" [expr {[dict get $totals rwl] * 1e9}]]
    lappend lines [format "clk_sae_ns = %.4f" [expr {[dict get $totals sae] * 1e9}]]
    lappend lines [format "wl_unaddressed_mv = %.1f" [expr {[unaddressed_peak $waves $schedule] * 1e3}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/macro_measure.tcl SCHEDULE WAVES"
        exit 2
    }
    if {[catch {puts [measure_macro {*}$argv]} message]} {
        puts stderr "macro_measure: $message"
        exit 1
    }
}
