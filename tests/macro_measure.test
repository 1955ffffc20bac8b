# Known-answer tests of the macro bench measurement
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts macro_measure.tcl]

set vdd 1.8
set period 20e-9
set first_edge 20e-9

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    return [file join $::cases $name]
}

# A two-read run: breakpoints (time, level) of every signal, written on the
# union of all breakpoints, so that linear interpolation gives back every signal exactly.
# Each latch's tail clock rises from edge + 1.65 ns to edge + 1.75 ns (10% at
# edge + 1.66 ns), and its sampled bitline and reference keep moving through the edge.
proc synthetic_run {options} {
    global vdd period first_edge
    set defaults {access 2.0e-9 late_bit 5 late_extra 0.5e-9 rbl0_low 0.3 rbl1_high 0.2 glitch 0.25 wrong_bit -1
                  rbl0_low_second 0.3 rbl1_high_second 0.2 release 1e-9 done 11e-9 changes {} frozen 0
                  ren 0.8e-9 rwl 1.1e-9 sae 1.6e-9}
    set o [dict merge $defaults $options]
    # the second read's timing is the first's unless given
    foreach key {access ren rwl sae} {
        if {![dict exists $o ${key}_second]} { dict set o ${key}_second [dict get $o $key] }
    }
    set edges [list [expr {$first_edge + 2 * $period}] [expr {$first_edge + 3 * $period}]]
    set data {0xAAAA 0x5555}
    set vref [expr {$vdd - 0.25}]
    set signals [dict create]
    set names {clk vdd rst_n cal_done code0 code1 code2 code3 xcore.sae xcore.ren}
    for {set b 0} {$b < 16} {incr b} {
        lappend names dout$b xcore.wl$b xcore.rwl$b xcore.xsl$b.rbl_s xcore.xsl$b.vref_s xcore.xsl$b.sae_d
    }
    foreach name $names { dict set signals $name [list [list 0 0.0]] }
    dict set signals vdd [list [list 0 $vdd]]
    dict set signals code1 [list [list 0 $vdd]]
    dict set signals code2 [list [list 0 $vdd]]
    foreach {name time} [list rst_n [dict get $o release] cal_done [dict get $o done]] {
        if {$time eq "never"} continue
        dict lappend signals $name [list [expr {$time - 25e-12}] 0.0] [list [expr {$time + 25e-12}] $vdd]
    }
    for {set b 0} {$b < 16} {incr b} {
        dict set signals xcore.xsl$b.rbl_s [list [list 0 $vdd]]
        dict set signals xcore.xsl$b.vref_s [list [list 0 $vref]]
        dict set signals dout$b [list [list 0 [expr {((0x5555 >> $b) & 1) * $vdd}]]]
    }
    set clk {}
    for {set c 0} {$c < 4} {incr c} {
        set t [expr {$first_edge + $c * $period}]
        lappend clk [list [expr {$t - 50e-12}] 0.0] [list [expr {$t + 50e-12}] $vdd]
        lappend clk [list [expr {$t + 9.95e-9}] $vdd] [list [expr {$t + 10.05e-9}] 0.0]
    }
    dict set signals clk [concat [list [list 0 0.0]] $clk]

    foreach edge $edges word $data read {1 2} {
        set suffix [expr {$read == 1 ? "" : "_second"}]
        set addr [expr {$read == 1 ? 4 : 9}]
        foreach {name key} [list xcore.ren ren xcore.rwl$addr rwl xcore.sae sae] {
            set delay [dict get $o $key$suffix]
            dict lappend signals $name [list [expr {$edge + $delay - 25e-12}] 0.0] [list [expr {$edge + $delay + 25e-12}] $vdd]
            dict lappend signals $name [list [expr {$edge + 3e-9}] $vdd] [list [expr {$edge + 3.05e-9}] 0.0]
        }
        set t_start [expr {$edge + 1.66e-9}]
        for {set b 0} {$b < 16} {incr b} {
            dict lappend signals xcore.xsl$b.sae_d [list [expr {$edge + 1.65e-9}] 0.0] [list [expr {$edge + 1.75e-9}] $vdd] \
                [list [expr {$edge + 3.1e-9}] $vdd] [list [expr {$edge + 3.2e-9}] 0.0]
            # vref_s dips by 20 mV of kickback once the tail starts
            dict lappend signals xcore.xsl$b.vref_s [list $t_start $vref] [list [expr {$t_start + 0.1e-9}] [expr {$vref - 0.02}]] \
                [list [expr {$edge + 3.6e-9}] $vref]
            set bit [expr {($word >> $b) & 1}]
            if {$bit} {
                # a '1' droops by 50 mV over the next 100 ps
                set level [expr {$vref + [dict get $o rbl1_high$suffix]}]
                set after [expr {$level - 0.05}]
            } else {
                # a '0' keeps falling at its own slope
                set level [expr {$vref - [dict get $o rbl0_low$suffix]}]
                set after [expr {$level - ($vdd - $level) * 0.1 / 0.66}]
            }
            dict lappend signals xcore.xsl$b.rbl_s [list [expr {$edge + 1.0e-9}] $vdd] [list $t_start $level] \
                [list [expr {$t_start + 0.1e-9}] $after] [list [expr {$edge + 3.2e-9}] $after] [list [expr {$edge + 3.6e-9}] $vdd]
            if {$b == [dict get $o wrong_bit] && $read == 2} continue
            if {[dict get $o frozen]} continue
            set move [expr {$edge + [dict get $o access$suffix] + ($b == [dict get $o late_bit] ? [dict get $o late_extra] : 0)}]
            set from [expr {$bit ? 0.0 : $vdd}]
            dict lappend signals dout$b [list [expr {$move - 25e-12}] $from] [list [expr {$move + 25e-12}] [expr {$bit * $vdd}]]
        }
    }
    foreach change [dict get $o changes] {
        lassign $change name time level
        set before [lindex [lsort -real -index 0 [dict get $signals $name]] end 1]
        dict lappend signals $name [list [expr {$time - 25e-12}] $before] [list [expr {$time + 25e-12}] $level]
    }
    set glitch_time [expr {[lindex $edges 1] + 0.5e-9}]
    dict set signals xcore.wl3 [list [list 0 0.0] [list [expr {$glitch_time - 50e-12}] 0.0] \
        [list $glitch_time [dict get $o glitch]] [list [expr {$glitch_time + 50e-12}] 0.0]]

    set grid [list 0 [expr {6500 * 20e-12}]]
    foreach name $names {
        set times {}
        set values {}
        foreach point [lsort -real -index 0 [dict get $signals $name]] {
            lappend times [lindex $point 0]
            lappend values [lindex $point 1]
        }
        set curve($name) [list $times $values]
        lappend grid {*}$times
    }
    set path [makeFile {} waves.txt]
    set channel [open $path w]
    puts $channel "time [join $names]"
    foreach t [lsort -real -unique $grid] {
        set row [list $t]
        foreach name $names {
            lappend row [value_at {*}$curve($name) $t]
        }
        puts $channel [join $row]
    }
    close $channel
    return $path
}

proc schedule_file {} {
    set path [makeFile "period 20e-9\nfirst_edge 20e-9\naccess 2 R 4\naccess 3 R 9\nread 2 4 0xAAAA\nread 3 9 0x5555" schedule.txt]
    return $path
}

proc figure {text name} {
    regexp -line "^$name = (\\S+)$" $text -> value
    return $value
}

test access-1 {access is the last dout crossing after the clock} -body {
    set text [measure_macro [schedule_file] [synthetic_run {}]]
    format %.2f [figure $text access_ns]
} -result 2.50

test access-2 {a later bit in the second read sets the worst access} -body {
    set text [measure_macro [schedule_file] [synthetic_run {late_bit 20 access 3.2e-9}]]
    format %.2f [figure $text access_ns]
} -result 3.20

test access-4 {the first read's access is the worse} -body {
    set text [measure_macro [schedule_file] [synthetic_run {late_bit 20 access 2.9e-9 access_second 2.2e-9}]]
    format %.2f [figure $text access_ns]
} -result 2.90

test access-5 {the second read's access is the worse} -body {
    set text [measure_macro [schedule_file] [synthetic_run {late_bit 20 access 2.1e-9 access_second 3.1e-9}]]
    format %.2f [figure $text access_ns]
} -result 3.10

test access-3 {outputs that never move give no access figure, and every wrong bit} -body {
    set text [measure_macro [schedule_file] [synthetic_run {frozen 1}]]
    list [regexp -line {^access_ns = } $text] [figure $text bit_errors]
} -result {0 16}

test errors-1 {clean reads give no bit errors} -body {
    figure [measure_macro [schedule_file] [synthetic_run {}]] bit_errors
} -result 0

test errors-2 {a bit that keeps its old value is an error} -body {
    figure [measure_macro [schedule_file] [synthetic_run {wrong_bit 7}]] bit_errors
} -result 1

test margin-1 {both sides of the sense margin, zero side smaller, in the first read} -body {
    set text [measure_macro [schedule_file] [synthetic_run {rbl0_low 0.12 rbl1_high 0.2 rbl0_low_second 0.3}]]
    list [figure $text margin0_mv] [figure $text margin1_mv] [figure $text sense_margin_mv]
} -result {120.0 200.0 120.0}

test margin-2 {both sides of the sense margin, one side smaller, in the second read} -body {
    set text [measure_macro [schedule_file] [synthetic_run {rbl0_low 0.3 rbl1_high 0.2 rbl1_high_second 0.09}]]
    list [figure $text margin0_mv] [figure $text margin1_mv] [figure $text sense_margin_mv]
} -result {300.0 90.0 90.0}

test margin-3 {zero side smaller in the second read} -body {
    set text [measure_macro [schedule_file] [synthetic_run {rbl0_low 0.25 rbl0_low_second 0.07 rbl1_high 0.2}]]
    list [figure $text margin0_mv] [figure $text margin1_mv] [figure $text sense_margin_mv]
} -result {70.0 200.0 70.0}

test margin-4 {one side smaller in the first read} -body {
    set text [measure_macro [schedule_file] [synthetic_run {rbl1_high 0.11 rbl1_high_second 0.24}]]
    list [figure $text margin0_mv] [figure $text margin1_mv] [figure $text sense_margin_mv]
} -result {300.0 110.0 110.0}

# A '0' read on latch 3 from 0 to 5 ns, then a '1' read from 5 ns to 10 ns.
# The tail clock rises from 1.6 ns to 1.7 ns, so 10% is at 1.61 ns, where
# rbl_s = 1.190 V and vref_s = 1.548 V. At 50% (1.65 ns) the answer would be
# -390 mV, and at the falling edge -750 mV. In the second read, at 6.61 ns,
# rbl_s = 1.781 V against 1.548 V (205 mV at 50%).
test latch-1 {a '0' read on the rising 10% point of sae_d} -body {
    format %.1f [expr {1e3 * [latch_margin [read_waves [case macro_latch_two_reads.txt]] 3 0 5e-9]}]
} -result -358.0

test latch-2 {a '1' read, the second edge in the file} -body {
    format %.1f [expr {1e3 * [latch_margin [read_waves [case macro_latch_two_reads.txt]] 3 5e-9 10e-9]}]
} -result 233.0

test latch-3 {a tail clock that never reaches 10% of vdd fails} -body {
    latch_margin [read_waves [case macro_latch_runt.txt]] 3 0 5e-9
} -returnCodes error -match glob -result {xcore.xsl3.sae_d never rises*}

test latch-4 {a missing sampled reference fails} -body {
    latch_margin [read_waves [case macro_latch_no_vref_s.txt]] 3 0 5e-9
} -returnCodes error -result {no signal xcore.xsl3.vref_s in the waveforms}

test latch-5 {a macro run without the latch nodes fails} -body {
    measure_macro [schedule_file] [case macro_latch_two_reads.txt]
} -returnCodes error -match glob -result {no signal*}

test timing-1 {clock to ren, rwl and sae} -body {
    set text [measure_macro [schedule_file] [synthetic_run {}]]
    list [figure $text clk_ren_ns] [figure $text clk_rwl_ns] [figure $text clk_sae_ns]
} -result {0.8000 1.1000 1.6000}

test timing-2 {the first read's clock to ren, rwl and sae are the worse} -body {
    set text [measure_macro [schedule_file] [synthetic_run {ren 0.9e-9 rwl 1.3e-9 sae 1.8e-9
        ren_second 0.7e-9 rwl_second 1.0e-9 sae_second 1.5e-9}]]
    list [figure $text clk_ren_ns] [figure $text clk_rwl_ns] [figure $text clk_sae_ns]
} -result {0.9000 1.3000 1.8000}

test timing-3 {the second read's clock to ren, rwl and sae are the worse} -body {
    set text [measure_macro [schedule_file] [synthetic_run {ren 0.75e-9 rwl 1.05e-9 sae 1.55e-9
        ren_second 0.85e-9 rwl_second 1.25e-9 sae_second 1.75e-9}]]
    list [figure $text clk_ren_ns] [figure $text clk_rwl_ns] [figure $text clk_sae_ns]
} -result {0.8500 1.2500 1.7500}

test wordline-1 {a glitch on an unaddressed word line is its peak} -body {
    figure [measure_macro [schedule_file] [synthetic_run {glitch 0.25}]] wl_unaddressed_mv
} -result 250.0

test code-1 {calibration code from the code pins} -body {
    figure [measure_macro [schedule_file] [synthetic_run {}]] cal_code
} -result 6

proc calibrated_schedule {cycles} {
    set text "period 20e-9\nfirst_edge 20e-9\naccess 2 R 4\naccess 3 R 9\nread 2 4 0xAAAA\nread 3 9 0x5555"
    foreach cycle $cycles { append text "\ncalibrated $cycle" }
    return [makeFile $text calibrated.txt]
}

test code-2 {the code at the last calibrated edge, and the spread over both} -body {
    set text [measure_macro [calibrated_schedule {1 3}] [synthetic_run {changes {{code0 50e-9 1.8}}}]]
    list [figure $text cal_code] [figure $text code_spread] [figure $text cal_done]
} -result {7 1 1}

test code-3 {a code that falls between the calibrated edges spreads as far} -body {
    set text [measure_macro [calibrated_schedule {1 3}] [synthetic_run {changes {{code2 50e-9 0.0}}}]]
    list [figure $text cal_code] [figure $text code_spread]
} -result {2 4}

test code-4 {cal_done low at any calibrated edge clears cal_done} -body {
    set text [measure_macro [calibrated_schedule {1 3}] [synthetic_run {changes {{cal_done 15e-9 0.0} {cal_done 45e-9 1.8}}}]]
    list [figure $text cal_done] [figure $text code_spread]
} -result {0 0}

test code-5 {cal_done that falls after the first calibrated edge clears cal_done} -body {
    set text [measure_macro [calibrated_schedule {1 3}] [synthetic_run {changes {{cal_done 50e-9 0.0}}}]]
    figure $text cal_done
} -result 0

test code-6 {a final code of 15 is flagged} -body {
    set text [measure_macro [schedule_file] [synthetic_run {changes {{code0 15e-9 1.8} {code3 15e-9 1.8}}}]]
    list [figure $text cal_code] [figure $text cal_code_top]
} -result {15 1}

test code-7 {a final code under 15 is not flagged} -body {
    figure [measure_macro [schedule_file] [synthetic_run {}]] cal_code_top
} -result 0

test cycles-1 {cycles from the release of rst_n to cal_done} -body {
    figure [measure_macro [schedule_file] [synthetic_run {release 1e-9 done 131e-9}]] cal_cycles
} -result 6.50

# A second reset from 50 ns to 52 ns, then cal_done again 0.5 or 2 cycles later
test cycles-2 {the longer calibration is the second} -body {
    set changes {{rst_n 50e-9 0.0} {cal_done 51e-9 0.0} {rst_n 52e-9 1.8} {cal_done 92e-9 1.8}}
    figure [measure_macro [schedule_file] [synthetic_run [list done 11e-9 changes $changes]]] cal_cycles
} -result 2.00

test cycles-3 {the longer calibration is the first} -body {
    set changes {{rst_n 50e-9 0.0} {cal_done 51e-9 0.0} {rst_n 52e-9 1.8} {cal_done 62e-9 1.8}}
    figure [measure_macro [schedule_file] [synthetic_run [list done 41e-9 changes $changes]]] cal_cycles
} -result 2.00

test cycles-4 {cal_done that never rises after a release fails} -body {
    measure_macro [schedule_file] [synthetic_run {done never}]
} -returnCodes error -match glob -result {cal_done never rises after the release*}

test cycles-5 {cal_done already high at a release fails} -body {
    measure_macro [schedule_file] [synthetic_run {release 20e-9 done 11e-9}]
} -returnCodes error -match glob -result {cal_done is high when rst_n is released*}

test schedule-2 {a garbled calibrated line fails} -body {
    measure_macro [makeFile "period 20e-9\nfirst_edge 20e-9\nread 2 4 0xAAAA\ncalibrated x" bad_calibrated.txt] [synthetic_run {}]
} -returnCodes error -match glob -result {*calibrated x*}

test hold-1 {dout that keeps the last word through a hold cycle is no error} -body {
    set path [makeFile "period 20e-9\nfirst_edge 20e-9\naccess 2 R 4\naccess 3 WR 9\nread 2 4 0xAAAA\nhold 4 0x5555" hold.txt]
    figure [measure_macro $path [synthetic_run {}]] bit_errors
} -result 0

test hold-2 {dout that moves in a hold cycle counts every moving bit} -body {
    set path [makeFile "period 20e-9\nfirst_edge 20e-9\naccess 2 R 4\naccess 3 WR 9\nread 2 4 0xAAAA\nhold 3 0xAAAA" hold.txt]
    figure [measure_macro $path [synthetic_run {}]] bit_errors
} -result 16

test missing-1 {a missing waveform file fails} -body {
    measure_macro [schedule_file] /nonexistent/waves.txt
} -returnCodes error -match glob -result {no waveform file*}

test garbled-1 {a garbled waveform line fails} -body {
    set path [makeFile "time clk vdd\n0 0 1.8\n1e-9 x 1.8\n" garbled.txt]
    measure_macro [schedule_file] $path
} -returnCodes error -match glob -result {*is not a number}

test garbled-2 {a short row fails} -body {
    set path [makeFile "time clk vdd\n0 0 1.8\n1e-9 1.8\n" short.txt]
    measure_macro [schedule_file] $path
} -returnCodes error -match glob -result {*fields, not 3}

test missing-2 {a missing signal fails} -body {
    set path [makeFile "time clk vdd\n0 0 1.8\n1e-9 1.8 1.8\n" nosignal.txt]
    measure_macro [schedule_file] $path
} -returnCodes error -match glob -result {no signal*}

test schedule-1 {a garbled schedule line fails} -body {
    set path [makeFile "period 20e-9\nfirst_edge 20e-9\nread 2 four 0xAAAA\n" badschedule.txt]
    measure_macro $path [synthetic_run {}]
} -returnCodes error -match glob -result {*line 3*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
