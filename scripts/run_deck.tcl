#!/usr/bin/env tclsh
# Runs a bench file that holds the whole macro or the array as a signoff command bench.
# Usage: tclsh scripts/run_deck.tcl [-group NAME -slots N] DECK [SCHEDULE WAVES]
#        (from the project root, under signoff)
#
# A run of the whole macro holds 3.7 GB, so five fill the machine's memory, and a
# run of the array alone holds 1.9 GB. Every deck that holds them goes through
# here or through the model bench, and waits for one of its group's lock files
# before ngspice starts, whatever bench, fault or checkout it runs for. The
# default group is the whole macro's, five at once.

source [file join [file dirname [info script]] deck.tcl]

proc fail {message} {
    puts stderr "run_deck: $message"
    exit 1
}

set group macro
set slots 5
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -group { set group $value }
        -slots { set slots $value }
        default { fail "unknown option $option" }
    }
}
if {[llength $argv] ni {1 3}} { fail "usage: tclsh scripts/run_deck.tcl \[-group NAME -slots N\] DECK \[SCHEDULE WAVES\]" }
lassign $argv bench schedule waves

if {[catch {
    deck::write run $bench
    set log [deck::run run $group $slots]
} message]} {
    fail $message
}

# Figures that the deck prints itself
foreach line [split $log \n] {
    if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} { puts "$name = $value" }
}

# The sequence's own measurements
if {$schedule ne ""} {
    if {[catch {exec tclsh scripts/macro_measure.tcl $schedule [file join $::env(SIGNOFF_DIR) $waves]} result]} {
        fail "macro_measure: $result"
    }
    puts $result
}
