# Tests of scripts/deck.tcl
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts deck.tcl]

proc lines_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# A run folder with a header and cells as signoff writes them
proc run_folder {header cells} {
    set folder [makeDirectory deck_run]
    makeFile $header header.spice $folder
    makeFile $cells cells.spice $folder
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    return $folder
}

# Decks

test deck-1 {title, header, cells, extra lines; no copy of the array; rig copied in with the root} -setup {
    set folder [run_folder ".param vdd=1.8" "X1 a b vdd vss sky130_fd_pr__nfet_01v8"]
} -body {
    deck::write case tests/cases/model_deck.sp [list ".param cbl=19f"]
    set lines [lines_of [file join $folder case.sp]]
    list [lrange $lines 0 3] [expr {[lsearch -glob $lines "*faintleak_array.spice*"] >= 0}] \
        [expr {[lsearch -glob $lines "*$root/build/rtl/faintleak_ctrl.vvp*"] >= 0}] \
        [expr {[lsearch -glob $lines {*$ROOT*}] >= 0}]
} -cleanup {
    removeDirectory deck_run
} -result [list [list {model deck case: a title line, two includes and a rig that names the root} \
    ".include [file join [temporaryDirectory] deck_run header.spice]" \
    ".include [file join [temporaryDirectory] deck_run cells.spice]" {.param cbl=19f}] 0 1 0]

test deck-2 {the extracted array's flat names for a cell's own nets} -setup {
    set folder [run_folder ".param vdd=1.8" "X123 vss xr0c0_qb xr0c0_q vss sky130_fd_pr__nfet_01v8"]
} -body {
    deck::write case tests/cases/model_deck.sp
    set lines [lines_of [file join $folder case.sp]]
    lrange $lines [lsearch -glob $lines ".ic*"] [lsearch -glob $lines ".ic*"]+1
} -cleanup {
    removeDirectory deck_run
} -result {{.ic v(xarray.xr0c15_q)=0 v(xarray.xr12c3_qb)={vdd}} {+ v(xcell.q)=0}}

test deck-3 {schematic names stay where the array is not extracted} -setup {
    set folder [run_folder ".param vdd=1.8" "xr0c0 wl0 rwl0 wbl0 wblb0 rbl0 vdd vss ppn10t"]
} -body {
    deck::write case tests/cases/model_deck.sp
    set lines [lines_of [file join $folder case.sp]]
    lindex $lines [lsearch -glob $lines ".ic*"]
} -cleanup {
    removeDirectory deck_run
} -result {.ic v(xarray.xr0c15.q)=0 v(xarray.xr12c3.qb)={vdd}}

test deck-4 {a parameter that the header sets wins over the bench file's default} -setup {
    set folder [run_folder ".param vdd=1.6\n.param cal_vdd=1.6" "X1 a b vdd vss sky130_fd_pr__nfet_01v8"]
} -body {
    deck::write case tests/cases/deck_param_default.sp
    set lines [lines_of [file join $folder case.sp]]
    list [expr {[lsearch -exact $lines {.param kept=3}] >= 0}] [expr {[lsearch -glob $lines {.param cal_vdd=1.95*}] >= 0}]
} -cleanup {
    removeDirectory deck_run
} -result {1 0}

test deck-5 {no header fails} -setup {
    set folder [run_folder ".param vdd=1.8" ""]
    set ::env(SIGNOFF_HEADER) ""
} -body {
    deck::write case tests/cases/model_deck.sp
} -cleanup {
    removeDirectory deck_run
} -returnCodes error -result {SIGNOFF_HEADER is not set; run this under signoff}

# ngspice logs

test errors-1 {errors and a stopped transient void a run} -body {
    llength [deck::errors "Warning: singular matrix\nError: measure x failed\ndoAnalyses: TRAN:  Timestep too small\n"]
} -result 2

test errors-2 {a clean log has no error} -body {
    deck::errors "Note: Starting dynamic gmin stepping\nt_mux = 0.39\n"
} -result {}

# Logs that ngspice 45 wrote for the two decks beside them, run with the deck
# writer's start-up file: in the first, gmin and source stepping fail and the
# operating point falls back to a transient one; in the second, source stepping
# converges after gmin stepping has failed.
test errors-3 {a fallback to the transient operating point voids a run} -body {
    deck::errors [deck::slurp [file join $root tests cases deck_op_fallback.log]]
} -result {{Note: Transient op started}}

test errors-4 {an operating point that source stepping reaches does not} -body {
    deck::errors [deck::slurp [file join $root tests cases deck_op_source_stepping.log]]
} -result {}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
