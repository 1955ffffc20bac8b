# Reset test of faintleak_ctrl in Icarus, on the RTL and on a gate netlist made here
#   tclsh benches/reset.tcl WORK_DIR

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/reset.tcl WORK_DIR"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [lindex $argv 0]]
file mkdir $work

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
# Yosys's ABC hangs with a long TMPDIR
set env(TMPDIR) /tmp

set rtl $root/rtl/faintleak_ctrl.sv
set bench $root/benches/faintleak_ctrl_reset.sv
set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

# Gate netlist
# The low-power and probe cells are left out, as the stock flow does.
set dont_use {-dont_use *lpflow* -dont_use *probe*}
run $work/yosys.log yosys -p "
    read_slang $rtl --top faintleak_ctrl
    synth -top faintleak_ctrl -flatten
    dfflibmap -liberty $liberty $dont_use
    abc -liberty $liberty $dont_use
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    splitnets
    opt_clean -purge
    stat -liberty $liberty
    write_verilog -noattr -noexpr $work/faintleak_ctrl_gates.v
"

# Both simulations
run $work/compile_rtl.log iverilog -g2012 -Wall -o $work/rtl.vvp $rtl $bench
run $work/compile_gates.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $work/gates.vvp \
    $cells/verilog/primitives.v $cells/verilog/sky130_fd_sc_hd.v $work/faintleak_ctrl_gates.v $bench

set total 0
foreach netlist {rtl gates} {
    set log $work/$netlist.log
    run $log vvp -n $work/$netlist.vvp
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach name {edges_checked calibrations unfinished_calibrations unknown_outputs} {
        if {![regexp -line "^$name = (\\d+)\$" $text -> value($name)]} {
            fail "no $name in $log"
        }
    }
    # A search that does not end leaves the later steps of the sequence untested
    if {$value(unfinished_calibrations) > 0 || $value(calibrations) == 0} {
        fail "$value(unfinished_calibrations) calibrations did not finish on the $netlist, see $log"
    }
    set unknown($netlist) $value(unknown_outputs)
    incr total $value(unknown_outputs)
}

puts "unknown_outputs = $total"
puts "unknown_outputs_rtl = $unknown(rtl)"
puts "unknown_outputs_gates = $unknown(gates)"
puts "edges_checked = $value(edges_checked)"
puts "calibrations = $value(calibrations)"
