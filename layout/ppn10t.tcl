# Draws ppn10t and ppn10t_replica into build/layout (sourced by Magic)

# Coordinates are in nm. The cell has vss along its bottom edge and vdd along
# its top edge, and the array mirrors every other row about them.
set width 4470
set height 3920

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {$x1 / 1000.0}]] [format %.3fum [expr {$y1 / 1000.0}]] \
        [format %.3fum [expr {$x2 / 1000.0}]] [format %.3fum [expr {$y2 / 1000.0}]]
    paint $layer
}

# Poly columns, left edges: col1 wl (M7) below and qb (M2) above, col2 qb
# (M3, M1), col3 q (M6, M4), col4 wl (M8) below and q (M5) above, col5 qb
# (M10), col6 rwl (M9). The read stack is 0.35 um long.
set c1 420
set c2 1020
set c3 1510
set c4 2110
set c5 3100
set c6 3700
set gate 150
set read_gate 350

# Rows of the cell
set tap_top 320
set wl_bottom 505
set wl_top 765
set n_wide 915
set n_narrow 1045
set n_top 1465
set level_a 1655
set level_b 2075
set p_bottom 2485
set p_narrow 2905
set p_wide 3325
set well_bottom 2305
set ntap_bottom 3595

# Bitlines on met2: wbl over its contact, rbl over the middle of the read
# stack, wblb over the rbl contact
set rbl_x [expr {$c6 + $read_gate + 55}]
set wbl_track 150
set rbl_track [expr {$c5 + $read_gate + 125 - 130}]
set wblb_track [expr {$rbl_x - 45}]

# Contacts in the diffusion rows (0.17 um squares)
set n_contact 1170
set p_contact 2545
set vdd_contact 2610

proc contact {layer x y} {
    rect $layer $x $y [expr {$x + 170}] [expr {$y + 170}]
}

proc draw_cell {name replica} {
    global width height c1 c2 c3 c4 c5 c6 gate read_gate
    global tap_top wl_bottom wl_top n_wide n_narrow n_top level_a level_b
    global p_bottom p_narrow p_wide well_bottom ntap_bottom
    global n_contact p_contact vdd_contact rbl_x wbl_track rbl_track wblb_track

    load $name

    # Wells and taps
    rect nwell 0 $well_bottom $width $height
    rect psd 0 0 $width $tap_top
    rect nsd 0 $ntap_bottom $width $height
    foreach x {300 1255 2200 3300 4000} {
        contact psc $x 85
        contact nsc $x [expr {$height - 255}]
    }
    rect li 0 0 $width 280
    rect li 0 [expr {$height - 280}] $width $height
    foreach x {300 1255 2200 3300 4000} {
        contact mcon $x 110
        contact mcon $x [expr {$height - 280}]
    }
    rect m1 0 0 $width $tap_top
    rect m1 0 [expr {$height - 320}] $width $height

    # NMOS row, access devices 0.55 um wide at the ends
    set jog_left [expr {$c1 + $gate + 250}]
    set jog_right [expr {$c4 - 250}]
    set n_end [expr {$c4 + $gate + 285}]
    rect ndiff 135 $n_wide $jog_left $n_top
    rect ndiff $jog_left $n_narrow $jog_right $n_top
    rect ndiff $jog_right $n_wide $n_end $n_top

    # Read stack
    set r_start [expr {$n_end + 270}]
    set r_end [expr {$c6 + $read_gate + 285}]
    rect ndiff $r_start $n_narrow $r_end $n_top

    # PMOS row, middle devices 0.84 um wide at the ends
    rect pdiff 135 $p_bottom $jog_left $p_wide
    rect pdiff $jog_left $p_bottom $jog_right $p_narrow
    rect pdiff $jog_right $p_bottom $n_end $p_wide

    # Gates
    set wl_pad_bottom [expr {$wl_bottom + 50 - 80}]
    set wl_pad_top [expr {$wl_bottom + 50 + 170 + 80}]
    set n_cap [expr {$n_top + 130}]
    set bar_bottom [expr {$n_cap + 210}]
    set bar_top [expr {$level_b - 80}]
    foreach c [list $c1 $c4] {
        rect poly $c $wl_pad_bottom [expr {$c + $gate}] $n_cap
        rect poly [expr {$c - 60}] $wl_pad_bottom [expr {$c + $gate + 60}] $wl_pad_top
        rect poly $c $bar_bottom [expr {$c + $gate}] [expr {$p_wide + 130}]
    }
    foreach c [list $c2 $c3] {
        rect poly $c [expr {$n_narrow - 130}] [expr {$c + $gate}] [expr {$p_narrow + 130}]
    }
    rect poly $c1 $bar_bottom [expr {$c2 + $gate}] $bar_top
    rect poly $c3 $bar_bottom [expr {$c4 + $gate}] $bar_top
    foreach c [list $c5 $c6] {
        rect poly $c [expr {$n_narrow - 130}] [expr {$c + $read_gate}] [expr {$level_b + 170 + 80}]
    }
    foreach c [list $c1 $c2 $c3 $c4] {
        rect pmoshvt $c $p_bottom [expr {$c + $gate}] [expr {($c == $c1 || $c == $c4) ? $p_wide : $p_narrow}]
    }

    # Poly contacts: wl below the NMOS row, q and qb between the rows
    set wl_contact [expr {$wl_bottom + 50}]
    foreach c [list $c1 $c4] {
        set x [expr {$c + $gate / 2 - 85}]
        contact pc $x $wl_contact
        rect li [expr {$x - 80}] $wl_contact [expr {$x + 250}] [expr {$wl_contact + 170}]
        contact mcon $x $wl_contact
    }
    rect poly [expr {$c3 - 60}] [expr {$level_a - 80}] [expr {$c3 + $gate + 60}] [expr {$level_a + 250}]
    contact pc [expr {$c3 - 10}] $level_a
    rect li [expr {$c3 - 10}] [expr {$level_a - 80}] [expr {$c3 + 160}] [expr {$level_a + 250}]
    rect poly [expr {$c2 - 60}] [expr {$level_b - 80}] [expr {$c2 + $gate + 60}] [expr {$level_b + 250}]
    contact pc [expr {$c2 - 10}] $level_b
    contact pc [expr {$c5 + 90}] $level_b
    contact pc [expr {$c6 + 90}] $level_b
    rect m1 0 $wl_bottom $width $wl_top

    # Diffusion contacts
    set wbl_x 195
    set q_x [expr {$c1 + $gate + 55}]
    set vss_x [expr {$c2 + $gate + 85}]
    set qb_x [expr {$c4 - 225}]
    set wblb_x [expr {$c4 + $gate + 55}]
    set read_vss_x [expr {$r_start + 60}]
    foreach x [list $wbl_x $q_x $vss_x $qb_x $wblb_x $read_vss_x $rbl_x] {
        contact ndc $x $n_contact
    }

    # PMOS drains at the ends of the row, over wbl and wblb; vdd in the middle
    set q_top_x $wbl_x
    set qb_top_x $wblb_x
    contact pdc $q_top_x $p_contact
    contact pdc $qb_top_x $p_contact
    contact pdc $vss_x $vdd_contact

    # Supplies on li
    set contact_low [expr {$n_contact - 80}]
    set contact_high [expr {$n_contact + 250}]
    foreach x [list $vss_x $read_vss_x] {
        rect li $x 280 [expr {$x + 170}] $contact_high
    }
    rect li $vss_x [expr {$vdd_contact - 80}] [expr {$vss_x + 170}] [expr {$height - 280}]

    # q: NMOS drain up to level a, across to col3 and up to the PMOS drain
    rect li $q_x $contact_low [expr {$q_x + 170}] [expr {$level_a + 170}]
    rect li $q_top_x $level_a [expr {$c3 + $gate + 10}] [expr {$level_a + 170}]
    rect li $q_top_x $level_a [expr {$q_top_x + 170}] [expr {$p_contact + 250}]

    # qb: NMOS drain up to level b, across from col2 to col5 and up to the PMOS drain
    rect li $qb_x $contact_low [expr {$qb_x + 170}] [expr {$level_b + 170}]
    rect li [expr {$c2 - 90}] $level_b [expr {$c5 + 90 + 170 + 80}] [expr {$level_b + 170}]
    rect li $qb_top_x $level_b [expr {$qb_top_x + 170}] [expr {$p_contact + 250}]

    # rwl on met1 over the gap between the rows
    set rwl_x [expr {$c6 + 90}]
    rect li [expr {$rwl_x - 80}] $level_b [expr {$rwl_x + 250}] [expr {$level_b + 170}]
    contact mcon $rwl_x $level_b
    rect m1 0 [expr {$level_b - 30}] $width [expr {$level_b + 200}]

    # Bitlines
    foreach x [list $wbl_track $rbl_track $wblb_track] {
        rect m2 $x 0 [expr {$x + 260}] $height
    }

    # wbl: stacked mcon and via1 on its contact
    rect li $wbl_x $contact_low [expr {$wbl_x + 170}] $contact_high
    contact mcon $wbl_x $n_contact
    set pad [expr {$n_contact - 45}]
    rect m1 110 $pad 450 [expr {$pad + 260}]
    rect via1 $wbl_track $pad [expr {$wbl_track + 260}] [expr {$pad + 260}]

    # rbl: met1 from its contact left to its track
    rect li $rbl_x $contact_low [expr {$rbl_x + 170}] $contact_high
    contact mcon $rbl_x $n_contact
    rect m1 [expr {$rbl_track - 30}] $pad [expr {$rbl_x + 230}] [expr {$pad + 260}]
    rect via1 $rbl_track $pad [expr {$rbl_track + 260}] [expr {$pad + 260}]

    # wblb: li up from its contact, met1 right to its track
    set stub [expr {$pad + 425}]
    rect li $wblb_x $contact_low [expr {$wblb_x + 170}] [expr {$stub + 215}]
    contact mcon $wblb_x [expr {$stub + 45}]
    rect m1 [expr {$wblb_x - 60}] $stub [expr {$wblb_track + 290}] [expr {$stub + 260}]
    rect via1 $wblb_track $stub [expr {$wblb_track + 260}] [expr {$stub + 260}]

    # The replica ties q to vss and qb to vdd in the middle of the cell
    if {$replica} {
        rect li $vss_x $contact_high [expr {$c3 + 160}] [expr {$level_a + 170}]
        rect li $vss_x $level_b [expr {$vss_x + 170}] [expr {$vdd_contact + 170}]
    }

    # Pins, for the cell's own checks
    foreach {label layer x y} [list \
            wl m1 100 [expr {($wl_bottom + $wl_top) / 2}] \
            rwl m1 100 [expr {$level_b + 85}] \
            wbl m2 [expr {$wbl_track + 130}] 100 \
            rbl m2 [expr {$rbl_track + 130}] 100 \
            wblb m2 [expr {$wblb_track + 130}] 100 \
            vdd m1 100 [expr {$height - 160}] \
            vss m1 100 160] {
        set x [format %.3fum [expr {$x / 1000.0}]]
        set y [format %.3fum [expr {$y / 1000.0}]]
        box $x $y $x $y
        label $label c $layer
    }

    select top cell
    property FIXED_BBOX [list 0 0 [expr {$width / 10}] [expr {$height / 10}]]
    save $name
}

file delete -force build/layout
file mkdir build/layout
cd build/layout
draw_cell ppn10t 0
draw_cell ppn10t_replica 1
