#!/usr/bin/env tclsh
# The model calibrated at one temperature and read at every other, for each process corner at its supply.
# Usage: tclsh scripts/temperature_window.tcl FOLDER   (FOLDER holds the runs of benches/temperature.toml,
# one parameter file each under */spec/model_blocks/*/model.params; prints Markdown tables)

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

# corner, process and temperature of a parameter file
proc params_corner {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^corner\s+(\S+)\s*$} $text -> corner] || ![regexp -line {^temp\s+(\S+)\s*$} $text -> temp]
        || ![string is double -strict $temp]} {
        error "$path gives no corner or temperature"
    }
    return [list $corner [lindex [split $corner _] 0] $temp]
}

proc temperature_window {folder} {
    set files [lsort [glob -nocomplain -directory $folder */spec/model_blocks/*/model.params]]
    if {[llength $files] == 0} { error "no parameter file under $folder" }

    # process -> {temperature path ...}
    set runs [dict create]
    foreach path $files {
        lassign [params_corner $path] corner process temp
        dict lappend runs $process $temp $path
    }
    set image [compile_model $folder]
    set log [file join $folder pair.log]

    set lines {}
    set summary {}
    dict for {process found} $runs {
        set temps [lsort -real [dict keys $found]]
        if {[llength $temps] < 2} { error "$process has parameter files at one temperature only" }

        # errors and window left (ns) of every pair
        set pairs [dict create]
        foreach cal $temps {
            foreach read $temps {
                set result [run_model $image $log [dict get $found $cal] [dict get $found $read]]
                dict set pairs $cal $read [list [dict get $result march_errors] \
                    [expr {[dict get $result window_ns] - [dict get $result t_data_ns]}] [dict get $result model_code]]
            }
        }

        lappend lines "### $process" ""
        set header "| Calibrated at | Code |"
        set rule "|---|---|"
        foreach read $temps {
            append header " Read at $read C |"
            append rule "---|"
        }
        lappend lines $header $rule
        foreach cal $temps {
            set row "| $cal C | [lindex [dict get $pairs $cal $cal] 2] |"
            foreach read $temps {
                lassign [dict get $pairs $cal $read] errors left
                append row [format " %d / %.3f |" $errors $left]
            }
            lappend lines $row
        }
        lappend lines ""

        # The span of read temperatures around the calibration's own with no error,
        # and the least window left inside it
        foreach cal $temps {
            set index [lsearch -exact -real $temps $cal]
            set low $index
            while {$low > 0 && [lindex [dict get $pairs $cal [lindex $temps [expr {$low - 1}]]] 0] == 0} { incr low -1 }
            set high $index
            while {$high < [llength $temps] - 1 && [lindex [dict get $pairs $cal [lindex $temps [expr {$high + 1}]]] 0] == 0} {
                incr high
            }
            set least Inf
            for {set i $low} {$i <= $high} {incr i} {
                set least [expr {min($least, [lindex [dict get $pairs $cal [lindex $temps $i]] 1])}]
            }
            set own [lindex [dict get $pairs $cal $cal] 0]
            lappend summary [list $process $cal [lindex $temps $low] [lindex $temps $high] $least $own]
        }
    }

    set out [list "| Process | Calibrated at | Reads with no error | Least window left (ns) |" "|---|---|---|---|"]
    foreach row $summary {
        lassign $row process cal low high least own
        if {$own} {
            lappend out "| $process | $cal C | none (errors at its own temperature) | |"
        } else {
            lappend out [format "| %s | %s C | %s C to %s C | %.3f |" $process $cal $low $high $least]
        }
    }
    return [join [concat $out [list ""] $lines] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/temperature_window.tcl FOLDER"
        exit 2
    }
    if {[catch {puts [temperature_window [lindex $argv 0]]} message]} {
        puts stderr "temperature_window: $message"
        exit 1
    }
}
