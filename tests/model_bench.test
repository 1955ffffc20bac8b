# Tests of scripts/model_bench.tcl
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_bench.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Cells of the extracted array

proc slice_lines {seeds} {
    set out [file join [temporaryDirectory] slice.spice]
    set count [array_slice [file join $::cases model_array.spice] faintleak_array $seeds slice $out]
    set channel [open $out r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    file delete $out
    return [list $count $lines]
}

# rwl0 reaches cells 0 and 1 of row 0 and, through xr0c0_qb, the device on
# net_7; the cell of row 1 and the strap are left out. C1 keeps rbl1 and takes
# the dropped xr1c0_qb as ground, C3 and C5 lie wholly in the dropped cell.
test slice-1 {the cells on a seed line, whole, with the capacitors on what is kept} -body {
    slice_lines rwl0
} -result [list 5 [list {.subckt slice rwl0 rwl1 rbl0 rbl1 vdd vss} \
    {X0 rbl0 rwl0 xr0c0_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35} \
    {X1 xr0c0_mid xr0c0_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35} \
    {X2 xr0c0_qb net_7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15} \
    {X3 rbl1 rwl0 xr0c1_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35} \
    {X4 xr0c1_mid xr0c1_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35} \
    {C0 rwl0 vss 10f} {C1 rbl1 vss 2f} {C2 xr0c0_qb net_7 1f} {C4 rbl0 rbl1 0.5f} {.ends slice}]]

test slice-2 {a bitline seed takes the cells on that column} -body {
    lmap line [lindex [slice_lines rbl0] 1] { lindex $line 0 }
} -result {.subckt X0 X1 X2 X5 X6 C0 C1 C2 C3 C4 C5 .ends}

# C1 to C3 join the same two nets in either order; C5 to C7 meet on rbl0 and
# ground once the dropped cell's net is taken as ground
test slice-7 {capacitors between the same two nets are written as their sum} -body {
    set out [file join [temporaryDirectory] slice.spice]
    array_slice [file join $cases model_array_parallel.spice] faintleak_array rwl0 slice $out
    set channel [open $out r]
    set lines [lrange [split [string trim [read $channel]] \n] 2 end-1]
    close $channel
    file delete $out
    lsearch -all -inline -glob $lines C*
} -result {{C0 rwl0 vss 10f} {C1 rbl0 xr0c0_mid 7e-15} {C4 rwl1 vss 1f} {C5 rbl0 vss 8.5e-15}}

test slice-3 {a seed that is not a port fails} -body {
    slice_lines xr0c0_qb
} -returnCodes error -result {faintleak_array has no port xr0c0_qb}

test slice-4 {a netlist without the array fails} -body {
    array_slice [file join $cases model_array.spice] faintleak_core rwl0 slice [file join [temporaryDirectory] slice.spice]
} -returnCodes error -match glob -result {*no subcircuit faintleak_core}

test slice-5 {a garbled capacitor fails} -body {
    array_slice [file join $cases model_array_garbled.spice] faintleak_array rwl0 slice [file join [temporaryDirectory] slice.spice]
} -returnCodes error -match glob -result {*C0: not a number: tenf}

test slice-6 {a missing netlist fails} -body {
    array_slice [file join $cases no_such.spice] faintleak_array rwl0 slice [file join [temporaryDirectory] slice.spice]
} -returnCodes error -match glob -result {no netlist *}

# Figures of a log

test figures-1 {the last value of each name asked for} -body {
    set text "t_start_sae0 = 0.2\nt_replica = 0.39\nnoise = 1\nt_start_sae0 = 0.25\n"
    figures $text {t_start_sae0 t_replica} log
} -result {t_start_sae0 0.25 t_replica 0.39}

test figures-2 {a missing figure fails} -body {
    figures "t_data = 0.2\n" {t_data t_replica} slice.log
} -returnCodes error -result {slice.log gives no t_replica}

test figures-3 {a figure that is not a number fails} -body {
    figures "t_replica = \nt_data = 0.39\n" {t_replica t_data} slice.log
} -returnCodes error -result {slice.log: t_replica is '', not a number}

test figures-4 {a measure's own line is not a figure} -body {
    figures "delay = 1.2e-09 targ= 3e-09 trig= 1.8e-09\n" {delay} log
} -returnCodes error -result {log gives no delay}

# The timing decks' loops, on sources in place of the circuit

# A bench's control section after sources for vdd, clk, ren, start, sae and
# every tap of xdl, given as PWL point lists; returns the log, or fails with
# the deck's own message
proc deck_case {bench waves} {
    global root
    set channel [open [file join $root benches $bench] r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\.control\n.*\n\.endc\n} $text control]} { error "no control section in $bench" }

    set folder [makeDirectory deck_case]
    set deck [file join $folder case.sp]
    set channel [open $deck w]
    puts $channel "deck case"
    puts $channel ".subckt line"
    for {set tap 0} {$tap < 16} {incr tap} {
        puts $channel "vtap$tap tap$tap 0 pwl([join [dict get $waves tap$tap]])"
    }
    puts $channel ".ends"
    puts $channel "xdl line"
    foreach name {vdd clk ren start sae} {
        puts $channel "v$name $name 0 pwl([join [dict get $waves $name]])"
    }
    puts -nonewline $channel $control
    puts $channel ".end"
    close $channel
    set status [catch {exec ngspice -b $deck 2>@1} log]
    removeDirectory deck_case
    if {$status} {
        regexp -line {^model_\w+: .*$} $log log
        error $log
    }
    return $log
}

# A 100 ps edge from 0 to 1.8 V centred on each time (ns), and back down at each fall
proc pulses {rises falls} {
    set points {0 0}
    foreach rise $rises fall $falls {
        lappend points [expr {$rise - 0.05}]n 0 [expr {$rise + 0.05}]n 1.8 [expr {$fall - 0.05}]n 1.8 [expr {$fall + 0.05}]n 0
    }
    return $points
}

# One read at 5 ns as the timing deck's: ren at 6.2 ns, start at 6 ns and tap k
# 0.25 ns + 0.2 ns a tap after it, with the taps in skip left low
proc timing_waves {{skip {}}} {
    set waves [dict create vdd {0 1.8 16n 1.8} clk [pulses 5 15.9] ren [pulses 6.2 15.9] start [pulses 6 15.9] sae [pulses 10 15.9]]
    for {set tap 0} {$tap < 16} {incr tap} {
        if {$tap in $skip} {
            dict set waves tap$tap {0 0 16n 0}
        } else {
            dict set waves tap$tap [pulses [expr {6.25 + 0.2 * $tap}] 15.9]
        }
    }
    return $waves
}

# Sixteen reads as the code deck's, start at 5 ns + 20 ns a code: tap k rises
# 0.3 ns + 0.2 ns a tap after start, and sae 0.45 ns + 10 ps a code after the
# tap of its code. A code in missing gets no sae edge, one in early has sae
# high across its start edge, one in dead has its tap left low.
proc code_waves {{missing {}} {early {}} {dead {}}} {
    set starts {}
    set ends {}
    set sae_rises {}
    set sae_falls {}
    for {set code 0} {$code < 16} {incr code} {
        set edge [expr {5.0 + 20.0 * $code}]
        lappend starts $edge
        lappend ends [expr {$edge + 8.0}]
        if {$code in $early} {
            lappend sae_rises [expr {$edge - 1.0}]
            lappend sae_falls [expr {$edge + 0.5}]
        }
        if {$code ni $missing} {
            lappend sae_rises [expr {$edge + 0.3 + 0.2 * $code + 0.45 + 0.01 * $code}]
            lappend sae_falls [expr {$edge + 9.0}]
        }
    }
    set waves [dict create vdd {0 1.8 318n 1.8} clk {0 0} ren {0 0} start [pulses $starts $ends] sae [pulses $sae_rises $sae_falls]]
    for {set tap 0} {$tap < 16} {incr tap} {
        set rises {}
        set falls {}
        for {set code 0} {$code < 16} {incr code} {
            if {$tap == $code && $code in $dead} continue
            set edge [expr {5.0 + 20.0 * $code}]
            lappend rises [expr {$edge + 0.3 + 0.2 * $tap}]
            lappend falls [expr {$edge + 8.3 + 0.2 * $tap}]
        }
        dict set waves tap$tap [pulses $rises $falls]
    }
    return $waves
}

test timing-1 {clk to ren and start, and every tap, to 1 ps} -body {
    set names {t_clk_ren t_clk_start}
    for {set tap 0} {$tap < 16} {incr tap} { lappend names stage$tap }
    set found [figures [deck_case model_timing.sp [timing_waves]] $names timing]
    set wrong {}
    dict for {name value} {t_clk_ren 1.2 t_clk_start 1.0} {
        if {![near [dict get $found $name] $value 0.001]} { lappend wrong $name }
    }
    for {set tap 0} {$tap < 16} {incr tap} {
        if {![near [dict get $found stage$tap] [expr {0.25 + 0.2 * $tap}] 0.001]} { lappend wrong stage$tap }
    }
    set wrong
} -result {}

test timing-2 {a tap with no edge fails rather than repeat the tap before} -body {
    deck_case model_timing.sp [timing_waves 7]
} -returnCodes error -result {model_timing: no rising edge on tap 7 after start}

test codes-1 {tap to sae at every code, to 1 ps} -body {
    set names {}
    for {set code 0} {$code < 16} {incr code} { lappend names t_tap_sae$code }
    set found [figures [deck_case model_codes.sp [code_waves]] $names codes]
    set wrong {}
    for {set code 0} {$code < 16} {incr code} {
        if {![near [dict get $found t_tap_sae$code] [expr {0.45 + 0.01 * $code}] 0.001]} { lappend wrong t_tap_sae$code }
    }
    set wrong
} -result {}

test codes-2 {a read with no sae edge fails rather than repeat the code before} -body {
    deck_case model_codes.sp [code_waves 9]
} -returnCodes error -result {model_codes: no tap 9 and sae edge in the read at code 9}

test codes-3 {the last read with no sae edge fails} -body {
    deck_case model_codes.sp [code_waves 15]
} -returnCodes error -result {model_codes: no tap 15 and sae edge in the read at code 15}

test codes-4 {sae high across a read's start edge fails} -body {
    deck_case model_codes.sp [code_waves {} 4]
} -returnCodes error -result {model_codes: sae is not low at the start of the read at code 4}

test codes-5 {a tap with no edge in its code's read fails} -body {
    deck_case model_codes.sp [code_waves {} {} 12]
} -returnCodes error -result {model_codes: no tap 12 and sae edge in the read at code 12}

# start to sae at each code, from the two decks' figures

proc code_figures {taps muxes} {
    set stages [dict create]
    set tap_sae [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set stages stage$code [lindex $taps $code]
        dict set tap_sae t_tap_sae$code [lindex $muxes $code]
    }
    return [list $stages $tap_sae]
}

test delays-1 {each code's tap plus its own tap-to-sae time} -body {
    set taps {}
    set muxes {}
    for {set code 0} {$code < 16} {incr code} {
        lappend taps [expr {0.2 + 0.2 * $code}]
        lappend muxes [expr {0.5 + 0.01 * $code}]
    }
    set delays [code_delays {*}[code_figures $taps $muxes]]
    list [dict get $delays t_start_sae0] [dict get $delays t_start_sae7] [dict get $delays t_start_sae15]
} -result {0.7 2.17 3.85}

# Code 1 on tap 2 and code 2 on tap 1: each tap-to-sae time holds the step
# between the two taps, and the sum is the tap that fires sae
test delays-2 {two codes on each other's taps} -body {
    set taps {}
    set muxes {}
    for {set code 0} {$code < 16} {incr code} {
        lappend taps [expr {0.2 + 0.2 * $code}]
        lappend muxes 0.5
    }
    lset muxes 1 0.7
    lset muxes 2 0.3
    set delays [code_delays {*}[code_figures $taps $muxes]]
    lmap code {0 1 2 3} { format %.3f [dict get $delays t_start_sae$code] }
} -result {0.700 1.100 0.900 1.300}

test delays-3 {a missing code fails} -body {
    lassign [code_figures [lrepeat 16 1.0] [lrepeat 16 0.5]] stages tap_sae
    dict unset tap_sae t_tap_sae11
    code_delays $stages $tap_sae
} -returnCodes error -result {no t_tap_sae11 for code 11}

test delays-4 {a start-to-sae time that is not positive fails} -body {
    lassign [code_figures [lrepeat 16 1.0] [lrepeat 16 0.5]] stages tap_sae
    dict set tap_sae t_tap_sae3 -1.5
    code_delays $stages $tap_sae
} -returnCodes error -result {code 3: start to sae of -0.5 ns}

# The model on a parameter file

# The placeholder tt file with some lines replaced (name value) or left out (name {})
proc params_case {changes} {
    set channel [open [file join $::cases model_tt.params] r]
    set lines {}
    foreach line [split [read $channel] \n] {
        set name [lindex $line 0]
        if {[dict exists $changes $name]} {
            if {[dict get $changes $name] eq ""} continue
            set line "$name [dict get $changes $name]"
        }
        lappend lines $line
    }
    close $channel
    return [makeFile [join $lines \n] case.params]
}

set model_image [compile_model [temporaryDirectory]]

# The file's first passing code is 2 (window 0.65 ns against a t_replica of
# 0.55 ns), so calibration leaves code 3: window 0.95 + 1.15 - 1.25 ns and
# access 0.95 + 1.15 + 0.45 ns
test model-1 {window and access of the calibrated code from its own start-to-sae time} -body {
    set result [run_model $model_image [file join [temporaryDirectory] march.log] [params_case {}]]
    list [dict get $result model_code] [dict get $result march_errors] [format %.3f [dict get $result window_ns]] \
        [format %.3f [dict get $result model_access_ns]]
} -result {3 0 0.850 2.550}

test model-2 {a slower code 3 moves the window by the same amount} -body {
    set result [run_model $model_image [file join [temporaryDirectory] march.log] [params_case {t_start_sae3 1.25}]]
    list [dict get $result model_code] [format %.3f [dict get $result window_ns]]
} -result {3 0.950}

test model-3 {a window under t_data reads errors} -body {
    set result [run_model $model_image [file join [temporaryDirectory] march.log] [params_case {t_data 0.90}]]
    expr {[dict get $result march_errors] > 0}
} -result 1

test model-4 {a parameter file without a code's delay fails} -body {
    set log [file join [temporaryDirectory] march.log]
    set status [catch {run_model $model_image $log [params_case {t_start_sae9 {}}]}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    list $status [regexp {gives no 't_start_sae9'} $text]
} -result {1 1}

file delete $model_image [file join [temporaryDirectory] march.log]

# Agreement

test agreement-1 {model slower than the transistors} -body {
    near [access_error_pct 2.2 2.0] 10.0 1e-9
} -result 1

test agreement-2 {model faster than the transistors} -body {
    near [access_error_pct 2.0 2.5] 20.0 1e-9
} -result 1

test agreement-3 {no transistor access fails} -body {
    access_error_pct 2.0 0
} -returnCodes error -match glob -result {transistor access*}


# Replica lead

proc lead_params {replica data} {
    set params [dict create t_replica $replica t_data $data]
    for {set code 0} {$code < 16} {incr code} { dict set params t_start_sae$code [expr {0.5 + 0.2 * $code}] }
    # 0.3 ns from code 3 to 4 and 0.2 ns elsewhere, so a step taken at the wrong code shows
    for {set code 4} {$code < 16} {incr code} { dict set params t_start_sae$code [expr {0.6 + 0.2 * $code}] }
    return $params
}

test lead-1 {a replica 0.1 ns ahead of the data column, over the 0.3 ns step below code 4} -body {
    near [replica_lead_steps [lead_params 0.70 0.80] 4] [expr {0.1 / 0.3}] 1e-9
} -result 1

test lead-2 {a replica behind the data column is negative} -body {
    near [replica_lead_steps [lead_params 0.80 0.70] 4] [expr {-0.1 / 0.3}] 1e-9
} -result 1

test lead-3 {at code 0 the step is that of codes 0 to 1} -body {
    near [replica_lead_steps [lead_params 0.70 0.80] 0] 0.5 1e-9
} -result 1

test lead-4 {a code outside 0 to 15 fails} -body {
    replica_lead_steps [lead_params 0.70 0.80] 16
} -returnCodes error -match glob -result {code*}

test lead-5 {no step below the code fails} -body {
    set params [lead_params 0.70 0.80]
    dict set params t_start_sae5 [dict get $params t_start_sae4]
    replica_lead_steps $params 5
} -returnCodes error -match glob -result {no delay step*}

test lead-6 {a missing parameter fails} -body {
    replica_lead_steps [dict remove [lead_params 0.70 0.80] t_replica] 4
} -returnCodes error -match glob -result {*t_replica*}

# Temperature and supply pairs

test pairs-1 {the least window of the pairs, the lower one first} -body {
    lrange [pair_figures {{a_to_b -0.020 3 2} {b_to_a 0.150 0 3}}] 0 1
} -result {{window_left_ns = -0.0200} {pair_march_errors = 3}}

test pairs-2 {the least window of the pairs, the lower one last} -body {
    lrange [pair_figures {{a_to_b 0.150 0 3} {b_to_a -0.020 5 2}}] 0 1
} -result {{window_left_ns = -0.0200} {pair_march_errors = 5}}

test pairs-3 {each pair's window and code follow} -body {
    lrange [pair_figures {{a_to_b 0.150 0 3} {b_to_a 0.250 0 4}}] 2 end
} -result {{left_a_to_b_ns = 0.1500} {code_a_to_b = 3} {left_b_to_a_ns = 0.2500} {code_b_to_a = 4}}

test pairs-4 {no pair fails} -body {
    pair_figures {}
} -returnCodes error -match glob -result {no pair*}

test pairs-5 {a window that is not a number fails} -body {
    pair_figures {{a_to_b 0.150 0 3} {b_to_a {} 0 4}}
} -returnCodes error -match glob -result {pair b_to_a*}

test header-1 {a point's header takes its temperature and supply, and keeps the rest} -body {
    set in [makeFile "* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n.option seed=1" corner.spice]
    set out [file join [temporaryDirectory] point.spice]
    point_header $in -40 1.95 $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    list [regexp -line {^\.temp -40$} $text] [regexp -line {^\.param vdd=1\.95$} $text] \
        [regexp -line {^\.include models\.spice$} $text] [regexp {27|1\.8} $text]
} -cleanup {
    file delete [file join [temporaryDirectory] point.spice]
} -result {1 1 1 0}

test header-2 {a header without a temperature line fails} -body {
    set in [makeFile "* tt\n.param vdd=1.8" corner.spice]
    point_header $in -40 1.95 [file join [temporaryDirectory] point.spice]
} -returnCodes error -match glob -result {*0 .temp lines*}

test header-3 {a header with two supply lines fails} -body {
    set in [makeFile "* tt\n.temp 27\n.param vdd=1.8\n.param vdd=1.6" corner.spice]
    point_header $in -40 1.95 [file join [temporaryDirectory] point.spice]
} -returnCodes error -match glob -result {*2 vdd lines*}

test point-1 {point names} -body {
    list [point_name {-40 1.6}] [point_name {125 1.95}]
} -result {m40_1p6v 125_1p95v}

test own-point-1 {the corner's own point, and points that differ in temperature or supply alone} -body {
    list [own_point {-40 1.6} -40 1.6] [own_point {-40 1.6} 125 1.6] [own_point {125 1.95} 125 1.6] [own_point {125 1.6} 125.0 1.60]
} -result {1 0 0 1}

test own-point-2 {a corner temperature that is not a number fails} -body {
    own_point {-40 1.6} {} 1.6
} -returnCodes error -match glob -result {*is not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
