# Decks of the command benches: written from a bench file with the corner's header
# and cells, and run by ngspice in the run folder. Sourced by run_deck.tcl and
# model_bench.tcl.

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc deck::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::require_env {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set; run this under signoff" }
    }
}

# A bench file's lines with its project includes copied in and $ROOT filled in.
# The estimated array is left out, as the extracted one comes with the cells. A
# parameter that the header sets (the corner's vdd, any --at value) wins over
# the bench file's default. The extracted array is flat, so a cell's own net is
# xrRcC_NET in it where the schematic has xrRcC.NET.
proc deck::expand {path header_params flat_array} {
    variable root
    set lines {}
    foreach line [split [slurp [file join $root $path]] \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {$included eq "netlist/faintleak_array.spice"} continue
            lappend lines "* from $included" {*}[expand $included $header_params $flat_array]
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

# Writes the deck NAME.sp into the run folder: the bench file's title line, the
# header, the cells, EXTRA lines, then the rest of the bench file
proc deck::write {name bench {extra {}}} {
    require_env
    set header_params {}
    foreach line [split [slurp $::env(SIGNOFF_HEADER)] \n] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> param]} { lappend header_params [string tolower $param] }
    }
    set flat_array [regexp {\mxr0c0_q\M} [slurp $::env(SIGNOFF_NETLIST)]]
    set body [expand $bench $header_params $flat_array]

    set channel [open [file join $::env(SIGNOFF_DIR) $name.sp] w]
    puts $channel [lindex $body 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    foreach line $extra { puts $channel $line }
    puts $channel [join [lrange $body 1 end] \n]
    close $channel
}

# Lines of an ngspice log that void its run. Where gmin and source stepping
# fail, ngspice takes the end of a short transient from zero as the operating
# point and says so only in a note; that start can lose an .ic state, so the
# note voids the run as well.
proc deck::errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|timestep too small|simulation\(s\) aborted|simulation interrupted|no such vector|transient op started} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# Runs NAME.sp in the run folder into NAME.log and returns the log. With a group,
# the run first waits for one of that group's SLOTS lock files and holds it to the
# end, at a higher priority than the short benches where the user may raise it.
# The locks are the machine's, not the checkout's, since memory is shared.
proc deck::run {name {group ""} {slots 1}} {
    require_env
    set folder $::env(SIGNOFF_DIR)

    # The same start-up file as signoff gives its own deck runs: one thread, and
    # the compatibility mode that the kit's models are read in
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel

    set here [pwd]
    cd $folder
    if {$group eq ""} {
        set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} result options]
    } else {
        set locks [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] faintleak-sram-locks]
        file mkdir $locks
        while 1 {
            for {set slot 1} {$slot <= $slots} {incr slot} {
                set lock [file join $locks $group-$slot]
                set status [catch {exec flock -n -E 75 $lock nice -n -5 ngspice -b $name.sp > $name.log 2>@1} result options]
                if {!$status || [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"
                    || [lindex [dict get $options -errorcode] 2] != 75} break
            }
            if {$slot <= $slots} break
            after 10000
        }
    }
    cd $here

    set log [file join $folder $name.log]
    if {$status} { error "ngspice $name.sp failed ($result); see $log" }
    set text [slurp $log]
    set bad [errors $text]
    if {[llength $bad]} { error "ngspice $name.sp: [lindex $bad 0]; see $log" }
    return $text
}
