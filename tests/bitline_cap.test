# Tests of layout/bitline_cap.tcl
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root layout bitline_cap.tcl]
source $script

proc case {name} {
    return [file join $::cases bitline_$name.spice]
}

proc rounded {caps} {
    set result {}
    dict for {net value} $caps {
        lappend result $net [format %.2f $value]
    }
    return $result
}

# rbl0: 10 + 2 + 3 + 1 fF, rbl1: 12 + 3 + 1 fF (the continued line), rbl_rep: 15.6 fF
test small_totals {each rbl net's total, in column order} -body {
    rounded [bitline_caps [case small]]
} -result {rbl0 16.00 rbl1 16.00 rbl_rep 15.60}

test small_offset {replica against the data mean} -body {
    format %.4f [replica_offset [bitline_caps [case small]]]
} -result -0.0250

# wbl0: 2 fF, wblb0: 3 fF, wbl1: 3 fF (the continued line), wblb1: 1 fF
test write_totals {each data column's wbl and wblb} -body {
    rounded [write_bitline_caps [case small]]
} -result {wbl0 2.00 wblb0 3.00 wbl1 3.00 wblb1 1.00}

test write_range_rising {smallest and largest, the larger last} -body {
    format "%.2f %.2f" {*}[write_range [write_bitline_caps [case small]] wbl]
} -result {2.00 3.00}

test write_range_falling {smallest and largest, the larger first} -body {
    format "%.2f %.2f" {*}[write_range [write_bitline_caps [case small]] wblb]
} -result {1.00 3.00}

test values {SPICE scale suffixes} -body {
    list [spice_value 2f] [spice_value 1.5e-15] [spice_value 3meg] [spice_value 4] [spice_value 08p]
} -result {2e-15 1.5e-15 3000000.0 4.0 8e-12}

# Bad inputs
test missing_file {a missing netlist fails} -body {
    bitline_caps [case none_such]
} -returnCodes error -match glob -result {couldn't open*}

test garbled_value {a garbled value fails} -body {
    bitline_caps [case garbled]
} -returnCodes error -match glob -result {*not a number: ten}

test no_bitline {a netlist without rbl nets fails} -body {
    bitline_caps [case none]
} -returnCodes error -match glob -result {*no capacitance on any rbl net}

test no_write_bitline {a data column without its wblb fails} -body {
    write_bitline_caps [case no_write]
} -returnCodes error -match glob -result {*no capacitance on wblb1}

test write_range_empty {no net of the prefix fails} -body {
    write_range {wbl0 2.0} wblb
} -returnCodes error -result {no wblb net}

test exit_no_write {the command exits non-zero on a missing write bitline} -body {
    exec tclsh $script [case no_write]
} -returnCodes error -match glob -result {*no capacitance on wblb1*}

test exit_missing {the command exits non-zero on a missing file} -body {
    exec tclsh $script [case none_such]
} -returnCodes error -match glob -result {couldn't open*}

test exit_far {the command exits non-zero on a replica 20% off} -body {
    exec tclsh $script [case far]
} -returnCodes error -match glob -result {*more than 5% from the data columns*}

test command_output {the command prints every column, the offset and the write bitlines} -body {
    set lines [split [exec tclsh $script [case small]] \n]
    list [llength $lines] [lindex $lines end]
} -result {9 {write bitline wiring: wbl 2.00 to 3.00 fF, wblb 1.00 to 3.00 fF}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
