#!/usr/bin/env tclsh
# Runs a whole-macro deck as a signoff command bench, at most five at once.
# Usage: tclsh scripts/run_deck.tcl [-group NAME -slots N] DECK [SCHEDULE WAVES]
#        (from the project root, under signoff)
#
# A run of the whole macro holds 3.7 GB, so five fill the machine's memory, and a
# run of the array alone holds 1.9 GB. Every deck that holds them goes through
# here: it waits for one of the lock files of its group before ngspice starts,
# whatever bench, fault or checkout it runs for. The default group is the whole
# macro's, five at once.

set root [pwd]
set group macro
set slots 5
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -group { set group $value }
        -slots { set slots $value }
        default { puts stderr "run_deck: unknown option $option"; exit 1 }
    }
}

proc fail {message} {
    puts stderr "run_deck: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set; run this under signoff" }
}
if {[llength $argv] ni {1 3}} { fail "usage: tclsh scripts/run_deck.tcl \[-group NAME -slots N\] DECK \[SCHEDULE WAVES\]" }
set deck [lindex $argv 0]
set folder $::env(SIGNOFF_DIR)

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Parameters that the header sets (the corner's vdd and any --at value) win
# over the deck's own defaults
set header_params {}
foreach line [split [slurp $::env(SIGNOFF_HEADER)] \n] {
    if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name]} { lappend header_params [string tolower $name] }
}

# The extracted array is flat, so a cell's own net is named xrRcC_NET in it where
# the schematic has xrRcC.NET
set flat_array [regexp {\mxr0c0_q\M} [slurp $::env(SIGNOFF_NETLIST)]]

# Project files are copied in whole, with $ROOT filled in. The estimated array is
# left out, as the extracted one comes with the cells.
proc expand {path} {
    global root header_params flat_array
    set lines {}
    foreach line [split [slurp [file join $root $path]] \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {$included eq "netlist/faintleak_array.spice"} continue
            lappend lines "* from $included" {*}[expand $included]
            continue
        }
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name] && [string tolower $name] in $header_params} {
            lappend lines "* $name from the header: $line"
            continue
        }
        if {$flat_array} { regsub -all {\m(xarray\.xr\d+c\d+)\.(\w+)} $line {\1_\2} line }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return $lines
}

set body [expand $deck]
set channel [open [file join $folder run.sp] w]
puts $channel [lindex $body 0]
puts $channel ".include $::env(SIGNOFF_HEADER)"
puts $channel ".include $::env(SIGNOFF_NETLIST)"
puts $channel [join [lrange $body 1 end] \n]
close $channel

# The same start-up file as signoff gives its own deck runs: one thread, and the
# compatibility mode that the kit's models are read in
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $channel

# One slot of the group, held for the whole run. The run is raised above the short
# benches that share the cores with it (where the user may), since the whole-macro
# runs are the longest of a sign-off run.
# The locks are the machine's, not the checkout's, since memory is shared
set locks [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] faintleak-sram-locks]
file mkdir $locks
cd $folder
set started 0
while {!$started} {
    for {set slot 1} {$slot <= $slots} {incr slot} {
        set lock [file join $locks $group-$slot]
        set status [catch {exec flock -n -E 75 $lock nice -n -5 ngspice -b run.sp > run.log 2>@1} result options]
        set code 0
        if {$status} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} { fail "ngspice did not run: $result" }
        }
        if {$code == 75} continue
        set started 1
        break
    }
    if {!$started} { after 10000 }
}
if {$code != 0} { fail "ngspice exited with $code; see [file join $folder run.log]" }

# Figures that the deck prints itself
set log [slurp run.log]
foreach line [split $log \n] {
    if {[regexp -nocase {^\s*(error|.*simulation interrupted|.*aborted)} $line]} { fail "ngspice: [string trim $line]" }
}
foreach line [split $log \n] {
    if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} { puts "$name = $value" }
}

# The sequence's own measurements
if {[llength $argv] == 3} {
    cd $root
    lassign [lrange $argv 1 2] schedule waves
    if {[catch {exec tclsh scripts/macro_measure.tcl $schedule [file join $folder $waves]} result]} {
        fail "macro_measure: $result"
    }
    puts $result
}
