# faintleak_ctrl through the stock OpenROAD flow, then timed at the slow and the fast corner
#   tclsh flow/flow.tcl WORK_DIR

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/flow.tcl WORK_DIR"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [lindex $argv 0]]
file mkdir $work

foreach {name default} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $default
    }
}
# Yosys's ABC hangs with a long TMPDIR
set env(TMPDIR) /tmp
# The flow's pictures start Qt, which wants a private runtime folder
file mkdir $work/runtime
file attributes $work/runtime -permissions 0700
set env(XDG_RUNTIME_DIR) $work/runtime

set config $root/flow/config.mk
set sdc $root/flow/faintleak_ctrl.sdc
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work/orfs NUM_CORES=1]
set results $work/orfs/results/sky130hd/faintleak_ctrl/base
set logs $work/orfs/logs/sky130hd/faintleak_ctrl/base
set reports $work/orfs/reports/sky130hd/faintleak_ctrl/base
set rules $env(PDK_ROOT)/sky130A/libs.tech/openlane

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The flow's own corners, from its configuration
set settings [exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES]
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$key: (\\S+)\$" $settings -> liberty($corner)]} {
        fail "no $key in $config"
    }
}
set extraction(slow) $rules/rules.openrcx.sky130A.max.calibre
set extraction(fast) $rules/rules.openrcx.sky130A.min.calibre

# Synthesis to the final layout, and the flow's own KLayout DRC of its GDS
file delete -force $work/orfs
run $work/flow.log {*}$make finish
if {![file exists $results/6_final.odb]} {
    fail "the flow wrote no 6_final.odb"
}
run $work/drc.log {*}$make drc
if {![regexp {^\s*(\d+)\s*$} [read_text $reports/6_drc_count.rpt] -> gds_violations]} {
    fail "no count in $reports/6_drc_count.rpt"
}

# Detailed-route violations, after the router's last pass
set counts [regexp -all -inline {Number of violations = (\d+)} [read_text $logs/5_2_route.log]]
if {$counts eq ""} {
    fail "no violation count in $logs/5_2_route.log"
}
set drc_violations [lindex $counts end]
set reported [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
if {$reported > $drc_violations} {
    set drc_violations $reported
}

# Parasitics of the routed layout, maximum RC for slow and minimum for fast,
# with the antenna check and the logic's cells
foreach corner {slow fast} {
    set script "read_db $results/6_final.odb
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $extraction($corner)
write_spef $work/faintleak_ctrl_$corner.spef
check_antennas
set cells 0
set area 0
foreach instance \[\[ord::get_db_block\] getInsts\] {
    set master \[\$instance getMaster\]
    if {\[\$master getType\] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL}} continue
    incr cells
    set area \[expr {\$area + \[\$master getWidth\] * \[\$master getHeight\]}\]
}
set micron \[\[ord::get_db_block\] getDbUnitsPerMicron\]
puts \"cells \$cells area \[expr {double(\$area) / \$micron / \$micron}\]\"
"
    write_text $work/extract_$corner.tcl $script
    set log $work/extract_$corner.log
    if {[catch {exec openroad -no_splash -exit -threads 1 $work/extract_$corner.tcl >& $log}]} {
        fail "extraction at $corner failed, see $log"
    }
    set text [read_text $log]
    if {![regexp {Found (\d+) net violations} $text -> antenna($corner)]
            || ![regexp -line {^cells (\d+) area (\S+)$} $text -> cells area]} {
        fail "no antenna check or cell count in $log"
    }
}
set antenna_violations $antenna(slow)

# Timing, one corner loaded at a time, with the derates of the SDC
foreach corner {slow fast} {
    set script "read_liberty $liberty($corner)
read_verilog $results/6_final.v
link_design faintleak_ctrl
read_sdc $sdc
set_propagated_clock \[all_clocks\]
read_spef $work/faintleak_ctrl_$corner.spef
report_parasitic_annotation
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks -multiple_clock -no_output_delay
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
puts \"setup \[worst_slack -max\]\"
puts \"hold \[worst_slack -min\]\"
"
    write_text $work/timing_$corner.tcl $script
    set log $work/timing_$corner.log
    if {[catch {exec sta -no_splash -exit $work/timing_$corner.tcl >& $log}]} {
        fail "timing at $corner failed, see $log"
    }
    set text [read_text $log]
    if {[regexp {Warning|Error} $text]} {
        fail "warnings in the timing run at $corner, see $log"
    }
    if {![regexp -line {^setup (\S+)$} $text -> setup($corner)]
            || ![regexp -line {^hold (\S+)$} $text -> hold($corner)]} {
        fail "no slack in $log"
    }
}

# Figures, slack in the Liberty's unit (ns)
puts "route_violations = [expr {$drc_violations + $antenna_violations + $gds_violations}]"
puts "drc_violations = $drc_violations"
puts "antenna_violations = $antenna_violations"
puts "gds_drc_violations = $gds_violations"
puts [format "setup_slack_ns = %.4f" [expr {min($setup(slow), $setup(fast))}]]
puts [format "hold_slack_ns = %.4f" [expr {min($hold(slow), $hold(fast))}]]
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" $corner $setup($corner)]
    puts [format "hold_slack_%s_ns = %.4f" $corner $hold($corner)]
}
puts [format "cell_area_um2 = %.1f" $area]
puts "cells = $cells"
