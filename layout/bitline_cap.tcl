#!/usr/bin/env tclsh
# Read bitline capacitance of the extracted array, each column beside the estimate,
# and the wiring of each column's write bitlines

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

# Total capacitance on every net that matches pattern, in fF: {net fF ...} in
# column order
proc net_caps {path pattern} {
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
            if {[regexp $pattern $net]} {
                if {![dict exists $totals $net]} {
                    dict set totals $net 0.0
                }
                dict set totals $net [expr {[dict get $totals $net] + $farads * 1e15}]
            }
        }
    }
    set ordered {}
    foreach net [lsort -dictionary [dict keys $totals]] {
        lappend ordered $net [dict get $totals $net]
    }
    return $ordered
}

proc bitline_caps {path} {
    set caps [net_caps $path {^rbl(\d+|_rep)$}]
    if {[dict size $caps] == 0} {
        error "$path: no capacitance on any rbl net"
    }
    return $caps
}

# wbl and wblb of every data column that bitline_caps found
proc write_bitline_caps {path} {
    set reads [bitline_caps $path]
    set caps [net_caps $path {^wblb?\d+$}]
    set ordered {}
    foreach net [dict keys $reads] {
        if {![regexp {^rbl(\d+)$} $net -> column]} continue
        foreach name [list wbl$column wblb$column] {
            if {![dict exists $caps $name]} {
                error "$path: no capacitance on $name"
            }
            lappend ordered $name [dict get $caps $name]
        }
    }
    return $ordered
}

# Smallest and largest of the nets whose name is prefix and a column number
proc write_range {caps prefix} {
    set values {}
    dict for {net value} $caps {
        if {[regexp "^${prefix}\\d+\$" $net]} { lappend values $value }
    }
    if {[llength $values] == 0} {
        error "no $prefix net"
    }
    set values [lsort -real $values]
    return [list [lindex $values 0] [lindex $values end]]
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

    # Write bitlines, wiring only: each cell's access drain comes with the device
    if {[catch {write_bitline_caps [lindex $argv 0]} writes]} {
        puts stderr $writes
        exit 1
    }
    puts [format "%-8s %10s %10s" column wbl wblb]
    dict for {net value} $writes {
        if {[regexp {^wbl(\d+)$} $net -> column]} {
            puts [format "%-8s %7.2f fF %7.2f fF" $column $value [dict get $writes wblb$column]]
        }
    }
    lassign [write_range $writes wbl] wbl_low wbl_high
    lassign [write_range $writes wblb] wblb_low wblb_high
    puts [format "write bitline wiring: wbl %.2f to %.2f fF, wblb %.2f to %.2f fF" $wbl_low $wbl_high $wblb_low $wblb_high]
}
