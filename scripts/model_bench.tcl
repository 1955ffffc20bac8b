#!/usr/bin/env tclsh
# The model bench: block runs at the corner, the model's March C- on their figures, and a short macro run beside it.
# Usage: tclsh scripts/model_bench.tcl [blocks|lead]   (from the project root, as the command of a signoff bench;
# with "blocks" only the block runs and the parameter file, with "lead" the block runs and the model's code)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout bitline_cap.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts temperature_points.tcl]

# Parameters that the model reads, in the order of its parameter file
set block_names {t_clk_start t_clk_ren}
for {set code 0} {$code < 16} {incr code} { lappend block_names t_start_sae$code }
lappend block_names t_replica t_data t_sae_dout t_sae_rep leak_ua

# Lines of the array whose cells the read slice holds
set slice_seeds {rwl0 rbl15 rbl_rep}

# The part of the extracted array that the read slice holds: every device of
# each cell on one of the seed nets, found through the cells' inner nets, and
# every capacitor on a kept net. The array's ports stay ports, and an inner net
# of a cell left out is taken as ground. Written as the subcircuit NAME; returns
# the count of devices kept.
proc array_slice {path subckt seeds name out} {
    if {![file exists $path]} { error "no netlist $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set ports {}
    set devices {}
    set caps {}
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $subckt}]
            if {$inside} { set ports [lrange $fields 2 end] }
            continue
        }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside} continue
        switch -glob -- $first {
            x* {
                if {[llength $fields] < 6} { error "$path: device with fewer than four terminals: $line" }
                lappend devices $fields
            }
            c* {
                if {[llength $fields] < 4} { error "$path: capacitor with fewer than two nets and a value: $line" }
                if {[catch {spice_value [lindex $fields 3]} message]} { error "$path: [lindex $fields 0]: $message" }
                lappend caps $fields
            }
        }
    }
    if {[llength $ports] == 0} { error "$path holds no subcircuit $subckt" }
    foreach net $seeds {
        if {$net ni $ports} { error "$subckt has no port $net" }
    }

    # devices on each inner net
    set on [dict create]
    set index 0
    foreach device $devices {
        foreach net [lrange $device 1 4] {
            if {$net ni $ports} { dict lappend on $net $index }
        }
        incr index
    }
    set kept [dict create]
    set index 0
    set todo {}
    foreach device $devices {
        foreach net [lrange $device 1 4] {
            if {$net in $seeds} { dict set kept $index 1; lappend todo $index; break }
        }
        incr index
    }
    set nets [dict create]
    while {[llength $todo]} {
        set todo [lassign $todo index]
        foreach net [lrange [lindex $devices $index] 1 4] {
            if {$net in $ports || [dict exists $nets $net]} continue
            dict set nets $net 1
            foreach other [dict get $on $net] {
                if {![dict exists $kept $other]} { dict set kept $other 1; lappend todo $other }
            }
        }
    }
    if {[dict size $kept] == 0} { error "no device of $subckt is on [join $seeds {, }]" }

    set lines [list "* $subckt, only the cells on [join $seeds {, }]: written from $path by scripts/model_bench.tcl" \
                   ".subckt $name [join $ports]"]
    foreach index [lsort -integer [dict keys $kept]] {
        lappend lines [join [lindex $devices $index]]
    }
    set ground vss
    if {$ground ni $ports} { error "$subckt has no port vss" }

    # Capacitors between the same two nets are written as one, their sum.
    # The extraction gives about three for every pair of nets, and each costs
    # time at every step of a transient.
    set pairs [dict create]
    foreach cap $caps {
        lassign $cap capacitor a b value
        set kept_a [expr {$a in $ports || [dict exists $nets $a]}]
        set kept_b [expr {$b in $ports || [dict exists $nets $b]}]
        if {!$kept_a && !$kept_b} continue
        if {!$kept_a} { set a $ground }
        if {!$kept_b} { set b $ground }
        if {$a eq $b} continue
        set pair [lsort [list $a $b]]
        if {[dict exists $pairs $pair]} {
            lassign [dict get $pairs $pair] line farads count
            dict set pairs $pair [list $line [expr {$farads + [spice_value $value]}] [incr count]]
        } else {
            dict set pairs $pair [list "$capacitor $a $b $value" [spice_value $value] 1]
        }
    }
    dict for {pair merged} $pairs {
        lassign $merged line farads count
        if {$count > 1} { set line [format "%s %s %s %.6g" [lindex $line 0] {*}[lrange $line 1 2] $farads] }
        lappend lines $line
    }
    lappend lines ".ends $name"
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    return [dict size $kept]
}

# The figures of a run's log: the last 'name = number' line of each name asked for
proc figures {text names source} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value] && $name in $names} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "$source gives no $name" }
        if {![string is double -strict [dict get $found $name]]} {
            error "$source: $name is '[dict get $found $name]', not a number"
        }
    }
    return $found
}

# CPU seconds of every finished child process so far
proc child_cpu {} {
    set channel [open /proc/[pid]/stat r]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    # cutime and cstime, fields 16 and 17 of the whole line
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# start to sae at each code: the tap as the core drives the line, then the
# multiplexer and output buffer at the code that selects it. Where a code
# selects another tap, its tap-to-sae time holds the difference between the two.
proc code_delays {taps muxes} {
    set delays [dict create]
    for {set code 0} {$code < 16} {incr code} {
        foreach {source name} [list $taps stage$code $muxes t_tap_sae$code] {
            if {![dict exists $source $name]} { error "no $name for code $code" }
        }
        set delay [expr {[dict get $taps stage$code] + [dict get $muxes t_tap_sae$code]}]
        if {$delay <= 0} { error "code $code: start to sae of $delay ns" }
        dict set delays t_start_sae$code $delay
    }
    return $delays
}

proc write_params {path params} {
    global env block_names
    set channel [open $path w]
    puts $channel "# Block runs at $env(SIGNOFF_CORNER), written by scripts/model_bench.tcl. Times in ns, currents in uA, volts in V."
    puts $channel "corner $env(SIGNOFF_CORNER)"
    puts $channel "vdd $env(SIGNOFF_VDD)"
    puts $channel "temp $env(SIGNOFF_TEMP)"
    foreach name $block_names {
        puts $channel [format "%s %.6g" $name [dict get $params $name]]
    }
    close $channel
}

# How far the replica reads ahead of the slowest data column, in delay steps at
# the calibrated code: the part of the one-code guard that is spent before any
# mismatch, taken from the block runs' t_replica and t_data
proc replica_lead_steps {params code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} { error "code '$code' is not 0 to 15" }
    set upper [expr {max($code, 1)}]
    set step [expr {[dict get $params t_start_sae$upper] - [dict get $params t_start_sae[expr {$upper - 1}]]}]
    if {$step <= 0} { error "no delay step between codes [expr {$upper - 1}] and $upper" }
    return [expr {([dict get $params t_data] - [dict get $params t_replica]) / $step}]
}

proc access_error_pct {model macro} {
    if {$macro <= 0} { error "transistor access of $macro ns" }
    return [expr {100.0 * abs($model - $macro) / $macro}]
}

# The block decks hold up to 1 GB each. Five model benches reach them at once
# beside the macro's five corner runs (3.7 GB each), which left about 1 GB of
# the machine's 24 GB free, so at most two run at once. The benches then wait
# for a whole-macro slot in any case.
set block_group blocks
set block_slots 2

# The block runs of one corner, into a parameter file in the run folder. Returns the parameters.
# Without the standby run, leak_ua is 0 and must not be read as a figure.
proc block_runs {{standby 1}} {
    global env block_names slice_seeds block_group block_slots
    set dir $env(SIGNOFF_DIR)
    set params [dict create]

    # Timing control, decoder replica and every tap
    deck::write model_timing benches/model_timing.sp
    set names {t_clk_start t_clk_ren}
    for {set tap 0} {$tap < 16} {incr tap} { lappend names stage$tap }
    set timing [figures [deck::run model_timing $block_group $block_slots] $names model_timing.log]
    dict set params t_clk_start [dict get $timing t_clk_start]
    dict set params t_clk_ren [dict get $timing t_clk_ren]

    # The delay line alone at every code
    deck::write model_codes benches/model_codes.sp
    set names {}
    for {set code 0} {$code < 16} {incr code} { lappend names t_tap_sae$code }
    set codes [figures [deck::run model_codes $block_group $block_slots] $names model_codes.log]
    set params [dict merge $params [code_delays $timing $codes]]

    # Read slice on the extracted cells and wiring of row 0, data column 15 and the replica
    set slice [file join $dir array_slice.spice]
    array_slice $env(SIGNOFF_NETLIST) faintleak_array $slice_seeds faintleak_array_slice $slice
    set extra [list ".include $slice"]
    # The slice places its last run at the window of the code that calibration
    # would leave, from these
    for {set code 0} {$code < 16} {incr code} {
        lappend extra [format ".csparam t_start_sae_%d=%.6g" $code [dict get $params t_start_sae$code]]
    }
    lappend extra [format ".csparam t_clk_start=%.6g" [dict get $params t_clk_start]]
    lappend extra [format ".csparam t_clk_ren=%.6g" [dict get $params t_clk_ren]]
    deck::write model_slice benches/model_slice.sp $extra
    set names {t_replica t_data t_sae_dout t_sae_rep}
    set params [dict merge $params [figures [deck::run model_slice $block_group $block_slots] $names model_slice.log]]

    # The array at standby, as the standby bench holds it
    if {$standby} {
        deck::write model_standby benches/standby.sp
        dict set params leak_ua [dict get [figures [deck::run model_standby array 1] array_ua model_standby.log] array_ua]
    } else {
        dict set params leak_ua 0
    }

    foreach name $block_names {
        if {![dict exists $params $name]} { error "no block run gives $name" }
    }
    return $params
}

# The model's March bench, compiled into a folder
proc compile_model {dir} {
    global root
    set image [file join $dir march_tb.vvp]
    set sources {}
    foreach source {model/faintleak_model.sv model/march_tb.sv rtl/faintleak_ctrl.sv} {
        lappend sources [file join $root $source]
    }
    exec -ignorestderr iverilog -g2012 -s march_tb -o $image {*}$sources 2>@1
    return $image
}

# March C- on the model with one parameter file, or with a second one for every
# access after calibration; its log is written beside the image
proc run_model {image log params_path {after_path ""}} {
    set arguments [list +params=$params_path]
    if {$after_path ne ""} { lappend arguments +params_after_cal=$after_path }
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} text]
    set channel [open $log w]
    puts $channel $text
    close $channel
    if {$status} { error "the model's March bench failed; see $log" }
    return [figures $text {model_code cal_cycles march_errors model_access_ns leak_ua window_ns t_data_ns} [file tail $log]]
}

proc main {mode} {
    global root env block_names
    if {$mode ni {all blocks lead}} { error "usage: tclsh scripts/model_bench.tcl \[blocks|lead\]" }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} { error "$name is not set: run this as a signoff command bench" }
    }
    set dir $env(SIGNOFF_DIR)

    # The replica's lead needs no standby run, and stands alone so that its
    # planted fault reruns a few minutes a corner and not the whole bench
    set start [child_cpu]
    set params [block_runs [expr {$mode ne "lead"}]]
    set params_path [file join $dir model.params]
    write_params $params_path $params
    set block_cpu [expr {[child_cpu] - $start}]
    if {$mode eq "blocks"} {
        foreach name $block_names {
            puts [format "%s = %.6g" $name [dict get $params $name]]
        }
        puts [format "block_cpu_s = %.1f" $block_cpu]
        return
    }

    set image [compile_model $dir]
    set model [run_model $image [file join $dir march.log] $params_path]
    if {$mode eq "lead"} {
        puts [format "replica_lead_steps = %.4f" [replica_lead_steps $params [dict get $model model_code]]]
        puts "model_code = [dict get $model model_code]"
        foreach name {t_replica t_data} {
            puts [format "%s = %.6g" $name [dict get $params $name]]
        }
        puts [format "block_cpu_s = %.1f" $block_cpu]
        return
    }

    # Block runs at the ends of the temperature and supply range, and the model
    # on every pair of them. They run ahead of the macro run, which often waits
    # for the macro's corner runs to free a slot.
    set start [child_cpu]
    set temperature [temperature_pairs $image $params_path]
    set temperature_cpu [expr {[child_cpu] - $start}]

    # Short macro run: calibration, two writes and two reads on transistors
    set start [child_cpu]
    deck::write model_macro benches/model_macro.sp
    deck::run model_macro macro 5
    set macro_cpu [expr {[child_cpu] - $start}]
    set measure [file join $root scripts macro_measure.tcl]
    set schedule [file join $root benches model.schedule]
    set status [catch {exec tclsh $measure $schedule [file join $dir model_macro_waves.txt]} text]
    if {$status} { error "macro_measure: $text" }
    set macro [figures $text {cal_code bit_errors} macro_measure]

    # A macro run in which no output bit moved has no access figure, so the
    # agreement figure is left out and its row fails as not measured, while the
    # code and error figures still show what went wrong
    set lines {}
    set measured [regexp -line {^access_ns = } $text]
    if {$measured} {
        set macro [dict merge $macro [figures $text {access_ns} macro_measure]]
        lappend lines [format "access_error_pct = %.3f" [access_error_pct [dict get $model model_access_ns] [dict get $macro access_ns]]]
    } else {
        puts stderr "model_bench: no output bit moved in the macro run's reads, so there is no transistor access to compare with"
    }
    lappend lines "march_errors = [dict get $model march_errors]"
    lappend lines "code_difference = [expr {abs([dict get $model model_code] - [dict get $macro cal_code])}]"
    lappend lines "model_access_ns = [dict get $model model_access_ns]"
    if {$measured} { lappend lines "macro_access_ns = [dict get $macro access_ns]" }
    lappend lines "model_code = [dict get $model model_code]"
    lappend lines "macro_code = [dict get $macro cal_code]"
    lappend lines "macro_bit_errors = [dict get $macro bit_errors]"
    lappend lines "model_window_ns = [dict get $model window_ns]"
    lappend lines "cal_cycles = [dict get $model cal_cycles]"
    foreach name $block_names {
        lappend lines [format "%s = %.6g" $name [dict get $params $name]]
    }
    lappend lines {*}$temperature
    lappend lines [format "block_cpu_s = %.1f" $block_cpu]
    lappend lines [format "temperature_cpu_s = %.1f" $temperature_cpu]
    lappend lines [format "macro_cpu_s = %.1f" $macro_cpu]
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/model_bench.tcl \[blocks|lead\]"
        exit 2
    }
    if {[catch {main [expr {[llength $argv] ? [lindex $argv 0] : "all"}]} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
