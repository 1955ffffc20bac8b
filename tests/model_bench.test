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


set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
