# Tests of scripts/model_bench.tcl
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_bench.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Extracted capacitance on a net

# rwl0: 10 fF to ground, 2.5 fF to rbl15 and 0.5 fF on a continued line; the
# 1 pF capacitors outside faintleak_array do not count
test caps-1 {every capacitor on a net, coupling counted on both sides} -body {
    set caps [net_caps [file join $cases model_caps.spice] faintleak_array {rwl0 rbl15 rbl_rep}]
    list [near [dict get $caps rwl0] 13e-15 1e-20] [near [dict get $caps rbl15] 2.75e-15 1e-20] \
        [near [dict get $caps rbl_rep] 4e-15 1e-20]
} -result {1 1 1}

test caps-2 {a net with no capacitor fails} -body {
    net_caps [file join $cases model_caps.spice] faintleak_array {rwl0 wl0}
} -returnCodes error -match glob -result {*no capacitance on wl0*}

test caps-3 {a netlist without the array fails} -body {
    net_caps [file join $cases model_caps.spice] faintleak_core {rwl0}
} -returnCodes error -match glob -result {*no subcircuit faintleak_core}

test caps-4 {a garbled value fails} -body {
    net_caps [file join $cases model_caps_garbled.spice] faintleak_array {rwl0}
} -returnCodes error -match glob -result {*C0: not a number: tenf}

test caps-5 {a missing netlist fails} -body {
    net_caps [file join $cases no_such.spice] faintleak_array {rwl0}
} -returnCodes error -match glob -result {no netlist *}

# Figures of a log

test figures-1 {the last value of each name asked for} -body {
    set text "stage0 = 0.2\nt_mux = 0.39\nnoise = 1\nstage0 = 0.25\n"
    figures $text {stage0 t_mux} log
} -result {stage0 0.25 t_mux 0.39}

test figures-2 {a missing figure fails} -body {
    figures "stage0 = 0.2\n" {stage0 t_mux} slice.log
} -returnCodes error -result {slice.log gives no t_mux}

test figures-3 {a figure that is not a number fails} -body {
    figures "t_replica = \nt_mux = 0.39\n" {t_replica t_mux} slice.log
} -returnCodes error -result {slice.log: t_replica is '', not a number}

test figures-4 {a measure's own line is not a figure} -body {
    figures "delay = 1.2e-09 targ= 3e-09 trig= 1.8e-09\n" {delay} log
} -returnCodes error -result {log gives no delay}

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

test windows-1 {sae less ren of each code} -body {
    set params [dict create t_clk_start 0.8 t_clk_ren 1.2 t_mux 0.4]
    for {set code 0} {$code < 16} {incr code} { dict set params stage$code [expr {0.2 * ($code + 1)}] }
    set windows [code_windows $params]
    list [near [lindex $windows 0] 0.2 1e-9] [near [lindex $windows 15] 3.2 1e-9]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
