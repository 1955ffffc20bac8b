# Tiles faintleak_array from the cells that layout/ppn10t.tcl draws (sourced by Magic)

source layout/ppn10t.tcl

set rows 16
set columns 16

# Straps and columns along x, in nm: the row drivers' strap, 16 data columns,
# the vss strap and the replica column
set left_strap 1600
set middle_strap 1000
set right_edge 400
set array_width [expr {$left_strap + ($columns + 1) * $width + $middle_strap + $right_edge}]
set array_height [expr {$rows * $height}]
set replica_x [expr {$left_strap + $columns * $width + $middle_strap}]

# Cell rows, from ppn10t.tcl
set rwl_bottom [expr {$level_b - 30}]
set rwl_top [expr {$level_b + 200}]
set well_reach [expr {$height - $well_bottom}]

proc spot {x y} {
    set x [format %.3fum [expr {$x / 1000.0}]]
    set y [format %.3fum [expr {$y / 1000.0}]]
    box $x $y $x $y
}

# Rows are mirrored about every rail, so even rows have vss at their bottom
# edge and odd rows have vdd there
proc row_y {row y} {
    global height
    if {$row % 2} {
        return [expr {($row + 1) * $height - $y}]
    }
    return [expr {$row * $height + $y}]
}

proc row_span {row bottom top} {
    set first [row_y $row $bottom]
    set second [row_y $row $top]
    return [list [expr {min($first, $second)}] [expr {max($first, $second)}]]
}

proc column_x {column} {
    global left_strap width columns replica_x
    if {$column == $columns} {
        return $replica_x
    }
    return [expr {$left_strap + $column * $width}]
}

load faintleak_array

# Cells
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column <= $columns} {incr column} {
        set cell [expr {$column == $columns ? "ppn10t_replica" : "ppn10t"}]
        spot [column_x $column] [expr {$row * $height}]
        getcell $cell
        if {$row % 2} {
            upsidedown
        }
        identify xr${row}c$column
    }
}
select clear

# Row wiring through the straps: rails, word lines and the wells
set gaps [list 0 $left_strap [expr {$replica_x - $middle_strap}] $replica_x \
    [expr {$replica_x + $width}] $array_width]
foreach {from_x to_x} $gaps {
    for {set row 0} {$row < $rows} {incr row} {
        lassign [row_span $row $wl_bottom $wl_top] bottom top
        if {$to_x != $array_width} {
            rect m1 $from_x $bottom $to_x $top
            lassign [row_span $row $rwl_bottom $rwl_top] bottom top
            rect m1 $from_x $bottom $to_x $top
        }
    }
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set y [expr {$edge * $height}]
        rect m1 $from_x [expr {max(0, $y - 320)}] $to_x [expr {min($array_height, $y + 320)}]
        if {$edge % 2} {
            rect nwell $from_x [expr {$y - $well_reach}] $to_x [expr {$y + $well_reach}]
        }
    }
}

# A via1 on the rail at a row edge; the outermost rails are half as wide
proc rail_via {x edge} {
    global height array_height
    set bottom [expr {min(max(30, $edge * $height - 130), $array_height - 290)}]
    rect via1 $x $bottom [expr {$x + 260}] [expr {$bottom + 260}]
}

# Vertical supply straps on met2, with a via1 on each rail of their own
proc strap {net x strap_width} {
    global rows array_height
    rect m2 $x 0 [expr {$x + $strap_width}] $array_height
    for {set edge [expr {$net eq "vss" ? 0 : 1}]} {$edge <= $rows} {incr edge 2} {
        rail_via [expr {$x + $strap_width / 2 - 130}] $edge
    }
}
strap vss 300 500
strap vdd 1000 500
strap vss [expr {$replica_x - $middle_strap + 250}] 500

# Replica write bitlines: wbl to every vss rail, wblb to every vdd rail
for {set edge 0} {$edge <= $rows} {incr edge} {
    rail_via [expr {$replica_x + ($edge % 2 ? $wblb_track : $wbl_track)}] $edge
}

# Ports, in the order of the faintleak_array subcircuit
proc pin {name layer x y index} {
    rect $layer [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    spot $x $y
    label $name c $layer
    port make $index
}
set index 1
for {set row 0} {$row < $rows} {incr row} {
    pin wl$row m1 100 [row_y $row [expr {($wl_bottom + $wl_top) / 2}]] $index
    incr index
}
for {set row 0} {$row < $rows} {incr row} {
    pin rwl$row m1 100 [row_y $row [expr {($rwl_bottom + $rwl_top) / 2}]] $index
    incr index
}
foreach {name offset} [list wbl [expr {$wbl_track + 130}] wblb [expr {$wblb_track + 130}] rbl [expr {$rbl_track + 130}]] {
    for {set column 0} {$column < $columns} {incr column} {
        pin $name$column m2 [expr {[column_x $column] + $offset}] 100 $index
        incr index
    }
}
pin rbl_rep m2 [expr {$replica_x + $rbl_track + 130}] 100 $index
pin vdd m2 1250 600 [incr index]
pin vss m2 550 600 [incr index]

select top cell
property FIXED_BBOX [list 0 0 [expr {$array_width / 10}] [expr {$array_height / 10}]]
save faintleak_array
gds write faintleak_array
puts "faintleak_array: [expr {$array_width / 1000.0}] um by [expr {$array_height / 1000.0}] um"
