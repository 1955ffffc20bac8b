#!/usr/bin/env tclsh
# Read bitline capacitance of the extracted array, each column beside the estimate

# Wire part of the estimate in netlist/gen_array.tcl: 16 rows of 1.2 fF to
# ground and 0.3 fF to each neighbour. The 16 read drains come on top of it
# in both netlists.
set estimate_ff 28.8
set replica_tolerance 0.05

proc spice_value {text} {
    set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number - - suffix]} {
        error "not a number: $text"
    }
    set number [scan $number %g]
    set suffix [string tolower $suffix]
    if {[string match meg* $suffix]} {
        return [expr {$number * 1e6}]
    }
    set letter [string index $suffix 0]
    if {$letter eq ""} {
        return $number
    }
    if {![dict exists $scales $letter]} {
        error "not a number: $text"
    }
    return [expr {$number * [dict get $scales $letter]}]
}

# Total capacitance on every rbl net, in fF: {net fF ...} in column order
proc bitline_caps {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set totals [dict create]
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {![regexp -nocase {^c} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "$path: capacitor with fewer than two nets and a value: $line"
        }
        lassign $fields name first second value
        if {[catch {spice_value $value} farads]} {
            error "$path: $name: $farads"
        }
        foreach net [lsort -unique [list $first $second]] {
            if {[regexp {^rbl(\d+|_rep)$} $net]} {
                if {![dict exists $totals $net]} {
                    dict set totals $net 0.0
                }
                dict set totals $net [expr {[dict get $totals $net] + $farads * 1e15}]
            }
        }
    }
    if {[dict size $totals] == 0} {
        error "$path: no capacitance on any rbl net"
    }

    set ordered {}
    foreach net [lsort -dictionary [dict keys $totals]] {
        lappend ordered $net [dict get $totals $net]
    }
    return $ordered
}

# The replica against the mean of the data columns, as a fraction
proc replica_offset {caps} {
    if {![dict exists $caps rbl_rep]} {
        error "no rbl_rep net"
    }
    set sum 0.0
    set count 0
    dict for {net value} $caps {
        if {$net ne "rbl_rep"} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no data column"
    }
    set mean [expr {$sum / $count}]
    return [expr {[dict get $caps rbl_rep] / $mean - 1.0}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/bitline_cap.tcl EXTRACTED.spice"
        exit 2
    }
    if {[catch {bitline_caps [lindex $argv 0]} caps]} {
        puts stderr $caps
        exit 1
    }
    puts [format "%-8s %10s %10s" net extracted estimate]
    dict for {net value} $caps {
        puts [format "%-8s %7.2f fF %7.2f fF" $net $value $estimate_ff]
    }
    if {[catch {replica_offset $caps} offset]} {
        puts stderr $offset
        exit 1
    }
    puts [format "rbl_rep against the data columns' mean: %+.2f%%" [expr {100 * $offset}]]
    if {abs($offset) > $replica_tolerance} {
        puts stderr "rbl_rep is more than [expr {round(100 * $replica_tolerance)}]% from the data columns"
        exit 1
    }
}
