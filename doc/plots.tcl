#!/usr/bin/env tclsh
# Writes the datasheet's plots, doc/*.png, which are committed beside this script.
# Usage: tclsh doc/plots.tcl SOURCE ...
# A source is the output folder of a signoff run or signoff sim (its runs under
# spec/BENCH/CORNER), or a figures file of "BENCH CORNER NAME = VALUE" lines.
# Each plot takes its figures from the first source that holds them.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/snm.tcl

set corners {tt ss_cold ff_hot sf_cold fs_hot}
set work build/plots
set terminal {set terminal pngcairo size 560,340 font "sans,9" linewidth 1.2 noenhanced}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Sources
proc run_folder {sources bench corner} {
    foreach source $sources {
        set folder [file join $source spec $bench $corner]
        if {[file isdirectory $folder]} { return $folder }
    }
    fail "no run of $bench at $corner in: $sources"
}

# Figures printed by a run's deck, its post script or its command
proc folder_figures {folder} {
    set figures [dict create]
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file readable $path]} continue
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

proc file_figures {path bench corner} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {![regexp {^(\w+) (\w+) (\w+) = (\S+)$} [string trim $line] -> file_bench file_corner name value]
                || ![string is double -strict $value]} {
            fail "$path: cannot read \"$line\""
        }
        if {$file_bench eq $bench && $file_corner eq $corner} { dict set figures $name $value }
    }
    return $figures
}

# A figure of one bench at one corner, and the source it came from
proc figure {sources bench corner name} {
    foreach source $sources {
        if {[file isfile $source]} {
            set figures [file_figures $source $bench $corner]
        } elseif {[file isdirectory [file join $source spec $bench $corner]]} {
            set figures [folder_figures [file join $source spec $bench $corner]]
        } else {
            continue
        }
        if {[dict exists $figures $name]} { return [list [dict get $figures $name] $source] }
    }
    fail "no $bench.$name at $corner in: $sources"
}

proc plot {name script} {
    global work written
    set path [file join $work $name.gp]
    write_text $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot $path: $message"
    }
    lappend written doc/$name.png
}

# A tEXt chunk after the PNG header, as the layout picture carries
proc label_png {path comment} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string range $data 12 15] ne "IHDR"} { fail "$path is not a PNG" }
    set header_end [expr {8 + 12 + 13}]
    set body [encoding convertto iso8859-1 "Comment\0$comment"]
    set chunk [binary format I [string length $body]]tEXt$body[binary format I [zlib crc32 tEXt$body]]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {$header_end - 1}]]$chunk[string range $data $header_end end]
    close $channel
}

# Access and code against corner
proc corner_plots {sources} {
    global corners work terminal
    set access_lines {}
    set code_lines {}
    set used {}
    foreach corner $corners {
        lassign [figure $sources macro $corner access_ns] access source
        lappend used $source
        lassign [figure $sources macro $corner cal_code] code source
        lappend used $source
        lappend access_lines "$corner $access"
        lappend code_lines "$corner $code"
    }
    write_text $work/access.dat [join $access_lines \n]\n
    write_text $work/code.dat [join $code_lines \n]\n

    plot access_corners [subst -nocommands {$terminal
set output "doc/access_corners.png"
set ylabel "Access, clk to last dout (ns)"
set yrange [0:6.4]
set xrange [-0.6:4.6]
set grid ytics
set key top left
set boxwidth 0.5
set style fill solid 0.4
set arrow from -0.4, 3.5 to 0.4, 3.5 nohead dt 3 lw 2 lc rgb "#208040"
plot "$work/access.dat" using 0:2:xtic(1) with boxes lc rgb "#3060a0" notitle, \\
     "" using 0:(\$2 + 0.2):(sprintf("%.2f", \$2)) with labels notitle, \\
     5 with lines dt 2 lc rgb "#c03020" title "limit 5 ns", \\
     NaN with lines dt 3 lw 2 lc rgb "#208040" title "stretch at tt, 3.5 ns"
}]

    plot code_corners [subst -nocommands {$terminal
set output "doc/code_corners.png"
set ylabel "Calibrated code"
set yrange [0:8]
set ytics 1
set xrange [-0.6:4.6]
set grid ytics
set boxwidth 0.5
set style fill solid 0.4
plot "$work/code.dat" using 0:2:xtic(1) with boxes lc rgb "#3060a0" notitle, \\
     "" using 0:(\$2 + 0.3):(sprintf("%d", \$2)) with labels notitle
}]
    return [lsort -unique $used]
}

# Delay against code at every corner
proc delay_plot {sources} {
    global corners work terminal
    set used {}
    set lines [list "# code $corners"]
    for {set code 0} {$code < 16} {incr code} {
        set line $code
        foreach corner $corners {
            lassign [figure $sources delay_line $corner delay_code${code}_ns] delay source
            lappend used $source
            append line " $delay"
        }
        lappend lines $line
    }
    write_text $work/delay.dat [join $lines \n]\n

    set colours {tt #404040 ss_cold #3060a0 ff_hot #c03020 sf_cold #20a0a0 fs_hot #e08000}
    set curves {}
    set column 2
    foreach corner $corners {
        lappend curves "\"$work/delay.dat\" using 1:$column with linespoints pt 7 ps 0.6 lc rgb \"[dict get $colours $corner]\" title \"$corner\""
        incr column
    }
    set curves [join $curves ", \\\n     "]
    plot delay_codes [subst -nocommands {$terminal
set output "doc/delay_codes.png"
set xlabel "Code"
set ylabel "Delay, start to sae (ns)"
set xrange [-0.5:15.5]
set xtics 1
set grid
set key top left title "ibias 10 uA"
plot $curves
}]
    return [lsort -unique $used]
}

# Hold butterflies with the largest square in each lobe
proc butterfly_panel {sources corner} {
    set folder [run_folder $sources hold $corner]
    set qb_file [file join $folder qb_of_q.txt]
    set q_file [file join $folder q_of_qb.txt]
    set qb_of_q [read_curve $qb_file]
    set q_of_qb [read_curve $q_file]
    set top [lindex $qb_of_q 0 1]

    # Same rotated frame as the SNM measure. A square whose diagonal runs along
    # v has its sides on the x and y axes, so each lobe's square is a box.
    set curve_a [rotate $qb_of_q]
    set swapped {}
    foreach point $q_of_qb { lappend swapped [list [lindex $point 1] [lindex $point 0]] }
    set curve_b [rotate $swapped]
    set low [expr {max([lindex $curve_a 0 0], [lindex $curve_b 0 0])}]
    set high [expr {min([lindex $curve_a end 0], [lindex $curve_b end 0])}]
    set s [expr {sqrt(0.5)}]
    set best {upper {0 0 0} lower {0 0 0}}
    set steps 4000
    for {set i 0} {$i <= $steps} {incr i} {
        set u [expr {$low + ($high - $low) * $i / double($steps)}]
        set va [interpolate $curve_a $u]
        set vb [interpolate $curve_b $u]
        set lobe [expr {$va > $vb ? "upper" : "lower"}]
        set gap [expr {abs($va - $vb)}]
        if {$gap > [lindex [dict get $best $lobe] 0]} {
            dict set best $lobe [list $gap $u [expr {min($va, $vb)}]]
        }
    }
    set boxes {}
    set sides {}
    foreach lobe {upper lower} {
        lassign [dict get $best $lobe] gap u v
        set x [expr {($u + $v) * $s}]
        set y [expr {($v - $u) * $s}]
        set side [expr {$gap * $s}]
        lappend sides $side
        lappend boxes [format "set object rectangle from %.5f,%.5f to %.5f,%.5f fs empty border lc rgb \"#808080\" dt 2" \
            $x $y [expr {$x + $side}] [expr {$y + $side}]]
    }
    set snm [expr {1000.0 * [tcl::mathfunc::min {*}$sides]}]
    set measured [snm_mv $qb_file $q_file]
    if {abs($snm - $measured) > 0.5} {
        fail "$corner butterfly squares give [format %.1f $snm] mV against the measure's [format %.1f $measured] mV"
    }

    set boxes [join $boxes \n]
    set snm [format %.1f $snm]
    set panel [subst -nocommands {unset object
unset label
set title "$corner"
set xrange [0:$top]
set yrange [0:$top]
$boxes
set label "SNM $snm mV" at graph 0.06, graph 0.08
plot "$qb_file" using 1:2 with lines lc rgb "#3060a0" title "qb against forced q", \\
     "$q_file" using 2:1 with lines lc rgb "#c03020" title "q against forced qb"
}]
    return [list $panel $folder]
}

proc butterfly_plot {sources} {
    set panels {}
    set used {}
    foreach corner {fs_hot sf_cold} {
        lassign [butterfly_panel $sources $corner] panel folder
        append panels $panel
        lappend used $folder
    }
    plot hold_butterfly [subst -nocommands {set terminal pngcairo size 720,370 font "sans,9" linewidth 1.2 noenhanced
set output "doc/hold_butterfly.png"
set multiplot layout 1,2
set size ratio -1
set xlabel "q (V)"
set ylabel "qb (V)"
set grid
set key at graph 0.97, graph 0.86 opaque
$panels
unset multiplot
}]
    return $used
}

# Timing diagram
# Each trace is drawn as a fraction of vdd in its own lane, and the code as a
# number. The waves file is wrdata's, one column a vector under its name.
proc read_waves {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set names [regexp -all -inline {\S+} [gets $channel]]
    set rows {}
    while {[gets $channel line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != [llength $names]} { fail "$path: a row of [llength $fields] columns under [llength $names] names" }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] < 100} { fail "$path: only [llength $rows] rows" }
    return [list $names $rows]
}

# Clock edges of the sequence's accesses, from the schedule that the stimulus was typed with
proc read_accesses {path} {
    set period ""
    set first_edge ""
    set accesses {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^period (\S+)$} $line -> period]} continue
        if {[regexp {^first_edge (\S+)$} $line -> first_edge]} continue
        if {[regexp {^access (\d+) (\w+) (\d+)$} $line -> cycle kind address]} {
            lappend accesses $cycle "$kind$address"
        }
    }
    if {$period eq "" || $first_edge eq "" || [llength $accesses] == 0} { fail "$path: no period, first edge or access" }
    set edges {}
    foreach {cycle name} $accesses {
        lappend edges [expr {($first_edge + $cycle * $period) * 1e9}] $name
    }
    return $edges
}

proc first_rise {times values level} {
    foreach time $times value $values {
        if {$value > $level} { return $time }
    }
    fail "no rise through $level"
}

# Gnuplot lines for stacked lanes, the first lane on top. A lane names its
# label, the columns of timing.dat that it draws and the fractions of vdd
# that span its height; the code lane takes 0 to 15 into its height.
proc lanes_body {lanes columns code_labels} {
    global work
    set count [expr {[llength $lanes] / 3}]
    set tics {}
    set curves {}
    set lane [expr {$count - 1}]
    set labels {}
    foreach {label nodes span} $lanes {
        lassign $span low high
        set base [expr {1.5 * $lane}]
        lappend tics "\"$label\" [expr {$base + 0.5}]"
        foreach node $nodes colour {#203060 #c03020} {
            if {$node eq ""} break
            set index [expr {[dict get $columns $node] + 1}]
            if {$node eq "code"} {
                set value "($base + 0.1 + 0.8 * \$$index / 15.0)"
                foreach {time code} $code_labels {
                    lappend labels [format "set label \"%d\" at %.2f, %.2f font \",8\"" $code [expr {$time + 1.0}] [expr {$base + 1.25}]]
                }
            } else {
                set value "($base + (\$$index - $low) / ($high - $low))"
            }
            lappend curves "\"$work/timing.dat\" using 1:$value with lines lc rgb \"$colour\" notitle"
        }
        incr lane -1
    }
    set tics [join $tics ", "]
    set top [expr {1.5 * $count}]
    set labels [join $labels \n]
    set curves [join $curves ", \\\n     "]
    return [subst -nocommands {set ytics ($tics) nomirror
set yrange [-0.3:$top]
set grid xtics
set tmargin 3
$labels
plot $curves
}]
}

proc timing_plot {sources} {
    global work
    set folder [run_folder $sources timing_diagram tt]
    lassign [read_waves [file join $folder timing_diagram_waves.txt]] names rows
    set accesses [read_accesses benches/model.schedule]

    set nodes {
        clk rst_n we re cal_done xcore.ren xcore.rwl0 xcore.wl0 xcore.sae dout0 dout1
        xcore.xsl1.rbl_s xcore.xsl1.vref_s
    }
    foreach node [concat time vdd code0 code1 code2 code3 $nodes] {
        set index [lsearch -exact $names $node]
        if {$index < 0} { fail "$folder: no $node in the waves" }
        set column($node) $index
    }
    set columns [dict create time 0 code 1]
    foreach node $nodes { dict set columns $node [dict size $columns] }

    # One row a time point: time in ns, the code, then each node over vdd
    set lines {}
    set code_labels {}
    set times {}
    set resets {}
    set previous -1
    foreach row $rows {
        set time [expr {[lindex $row $column(time)] * 1e9}]
        set vdd [lindex $row $column(vdd)]
        set code 0
        for {set bit 0} {$bit < 4} {incr bit} {
            if {[lindex $row $column(code$bit)] > $vdd / 2} { incr code [expr {1 << $bit}] }
        }
        if {$code != $previous} {
            lappend code_labels $time $code
            set previous $code
        }
        set line [format "%.4f %d" $time $code]
        foreach node $nodes {
            append line [format " %.4f" [expr {[lindex $row $column($node)] / $vdd}]]
        }
        lappend lines $line
        lappend times $time
        lappend resets [expr {[lindex $row $column(rst_n)] / $vdd}]
    }
    write_text $work/timing.dat [join $lines \n]\n
    set release [first_rise $times $resets 0.5]

    # The whole sequence
    set phases [list [format "set label \"reset\" at %.2f, graph 1.03" [expr {$release - 12}]] \
        [format "set label \"calibration\" at %.2f, graph 1.03" [expr {$release + 4}]]]
    foreach {time name} $accesses {
        lappend phases [format "set label \"%s\" at %.2f, graph 1.03" $name [expr {$time + 1}]]
    }
    set phases [join $phases \n]
    set start [expr {$release - 15}]
    set end [lindex $times end]
    set body [lanes_body {
        clk clk {0 1} rst_n rst_n {0 1} we we {0 1} re re {0 1} cal_done cal_done {0 1} code code {}
        ren xcore.ren {0 1} rwl0 xcore.rwl0 {0 1} wl0 xcore.wl0 {0 1} sae xcore.sae {0 1}
        dout0 dout0 {0 1} dout1 dout1 {0 1}
    } $columns $code_labels]
    plot timing_sequence [subst -nocommands {set terminal pngcairo size 760,520 font "sans,9" linewidth 1 noenhanced
set output "doc/timing_sequence.png"
set xlabel "Time (ns)"
set xrange [$start:$end]
set xtics 20
$phases
$body}]

    # The first read of the sequence, from its clock edge
    set read_edge ""
    foreach {time name} $accesses {
        if {[string match R* $name]} { set read_edge $time; set read_name $name; break }
    }
    if {$read_edge eq ""} { fail "the sequence has no read" }
    set start [expr {$read_edge - 1.5}]
    set end [expr {$read_edge + 6.5}]
    # The latch's sampled inputs span the top half of vdd in their lane
    set body [lanes_body {
        clk clk {0 1} ren xcore.ren {0 1} rwl0 xcore.rwl0 {0 1} sae xcore.sae {0 1}
        "rbl1 (blue), vref (red)" {xcore.xsl1.rbl_s xcore.xsl1.vref_s} {0.5 1}
        dout1 dout1 {0 1} dout0 dout0 {0 1}
    } $columns {}]
    plot timing_read [subst -nocommands {set terminal pngcairo size 560,460 font "sans,9" linewidth 1 noenhanced
set output "doc/timing_read.png"
set xlabel "Time (ns)"
set xrange [$start:$end]
set xtics 1
set label "$read_name, the first read after calibration" at graph 0.01, graph 1.03
$body}]
    return [list $folder]
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh doc/plots.tcl SOURCE ..."
    exit 2
}
file mkdir $work
if {[catch {exec gnuplot --version}]} { fail "gnuplot is not on PATH" }

foreach proc {corner_plots delay_plot butterfly_plot timing_plot} {
    set written {}
    set used [join [$proc $argv] ", "]
    foreach png $written {
        label_png $png "Generated by doc/plots.tcl (make plots) from $used"
        puts "$png from $used"
    }
}
