# The model calibrated at one end of the temperature and supply range and read at every other, at the corner's process.
# Sourced by model_bench.tcl, whose block runs and model it uses.

# Calibration and read points: temperature (C) and supply (V)
set temperature_points {{-40 1.6} {-40 1.95} {125 1.6} {125 1.95}}

proc point_name {point} {
    lassign $point temp vdd
    return [format "%s_%sv" [string map {- m} $temp] [string map {. p} $vdd]]
}

# The corner's header with its temperature and supply replaced
proc point_header {header temp vdd out} {
    set text [deck::slurp $header]
    set temps [regsub -all -line -nocase {^\.temp\s+\S+\s*$} $text ".temp $temp" text]
    set vdds [regsub -all -line -nocase {^\.param\s+vdd\s*=\s*\S+\s*$} $text ".param vdd=$vdd" text]
    if {$temps != 1 || $vdds != 1} {
        error "$header has $temps .temp lines and $vdds vdd lines, where one of each is needed"
    }
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
}

# Block runs at one point, in a folder of their own; returns the parameter file
proc point_params {point} {
    global env
    lassign $point temp vdd
    set saved [dict create]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        dict set saved $name $env($name)
    }
    set folder [file join $env(SIGNOFF_DIR) [point_name $point]]
    file mkdir $folder
    set header [file join $folder header.spice]
    point_header $env(SIGNOFF_HEADER) $temp $vdd $header

    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_CORNER) "[dict get $saved SIGNOFF_CORNER]_[point_name $point]"
    set env(SIGNOFF_VDD) $vdd
    set env(SIGNOFF_TEMP) $temp
    set status [catch {
        set path [file join $folder model.params]
        # No standby run: the array's leakage does not move the read window, and
        # twenty array runs would queue behind its one lock
        write_params $path [block_runs 0]
    } message options]
    dict for {name value} $saved { set env($name) $value }
    if {$status} { return -options $options $message }
    return $path
}

# Figure lines of the pairs, each {name left errors code}: the least window
# left over the slowest data column's need first, then every pair's own
proc pair_figures {pairs} {
    if {[llength $pairs] == 0} { error "no pair to judge" }
    set least Inf
    set errors 0
    set lines {}
    foreach pair $pairs {
        lassign $pair name left count code
        if {![string is double -strict $left] || ![string is integer -strict $count]} {
            error "pair $name: window '$left' or errors '$count' is not a number"
        }
        set least [expr {min($least, $left)}]
        incr errors $count
        lappend lines [format "left_%s_ns = %.4f" $name $left] "code_$name = $code"
    }
    return [concat [list [format "window_left_ns = %.4f" $least] "pair_march_errors = $errors"] $lines]
}

# Whether a point is the corner's own temperature and supply
proc own_point {point temp vdd} {
    lassign $point point_temp point_vdd
    foreach value [list $point_temp $point_vdd $temp $vdd] {
        if {![string is double -strict $value]} { error "temperature or supply '$value' is not a number" }
    }
    return [expr {abs($point_temp - $temp) < 1e-9 && abs($point_vdd - $vdd) < 1e-9}]
}

# Block runs at every point, then the model on every ordered pair, the
# calibration point's own included. A point that is the corner's own takes the
# corner's block runs, which are the same runs.
proc temperature_pairs {image own_params} {
    global env temperature_points
    set files [dict create]
    foreach point $temperature_points {
        if {[own_point $point $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD)]} {
            dict set files [point_name $point] $own_params
        } else {
            dict set files [point_name $point] [point_params $point]
        }
    }

    set pairs {}
    foreach cal $temperature_points {
        foreach read $temperature_points {
            set name "[point_name $cal]_to_[point_name $read]"
            set result [run_model $image [file join $env(SIGNOFF_DIR) $name.log] \
                            [dict get $files [point_name $cal]] [dict get $files [point_name $read]]]
            lappend pairs [list $name [expr {[dict get $result window_ns] - [dict get $result t_data_ns]}] \
                               [dict get $result march_errors] [dict get $result model_code]]
        }
    }
    return [pair_figures $pairs]
}
