# ----------------------------------------------------------------------
# cap_pair.tcl  Magic layout of both integrating capacitor banks
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- sizes

set unit       35.50
set unit_sw    38.20
set rim        0.6
set big        [expr {$unit + 2 * $rim}]
set big_sw     [expr {$unit_sw + 2 * $rim}]
set side_gap   4.0
set centre_gap 16.0
set channel    20.0
set edge       5.0
set switch_w   3.5

# columns: fixed units outside, switched units beside the centre gap
set column(0) $edge
set column(1) [expr {$edge + $big + $side_gap}]
set column(2) [expr {$column(1) + $big_sw + $centre_gap}]
set column(3) [expr {$column(2) + $big_sw + $side_gap}]
set size(0)   $big
set size(1)   $big_sw
set size(2)   $big_sw
set size(3)   $big
set width     [expr {$column(3) + $big + $edge}]
set xc        [expr {$column(1) + $big_sw + $centre_gap / 2.0}]

# rows of the strip under the array, bottom to top
set y_vss_top  2.0
set y_leak     27.5
set y_pad      [expr {$y_leak + 12.74}]
set y_range    29.6
set y_released 30.8
set y_tap      32.4
set y_nmos     [expr {$y_tap + 1.7}]
set y_pmos     [expr {$y_nmos + 4.6}]
set y_ntap     [expr {$y_pmos + 1.9}]
set y_gate1    37.1
set y_gate2    36.3
set y_vdd      41.4
set y_vdd_top  43.0

# rows of units and the channel between them
set y_row0     46.0
set y_row1     [expr {$y_row0 + $big_sw + $channel}]
set height     [expr {$y_row1 + $big_sw + 1.65}]
set y_mid      [expr {$y_row0 + $big_sw + $channel / 2.0}]
set y_top1     [expr {$y_mid - 1.0}]
set y_vss_mid  [expr {$y_mid + 1.5}]
set y_top2     [expr {$y_mid + 4.0}]
set y_cross    [expr {$y_top1 - 5.0}]

# bottom-plate lines in the centre gap
set line_offset 7.0
set x_left  [expr {$xc - $line_offset}]
set x_right [expr {$xc + $line_offset}]

# ---------------------------------------------------------------- primitives

# TopMetal1 from the end of a switched unit's strip to a line, as tall as
# the strip so that the two leave no notch. The generator makes the strip
# a tenth of the unit less 40 nm wide, floored to 10 nm.
proc strip_tab {x_strip x_line y} {
    set half [expr {floor(($::unit_sw * 0.1 - 0.04) * 100.0 + 1e-6) / 200.0}]
    set x0 [expr {min($x_strip, $x_line) - 0.82}]
    set x1 [expr {max($x_strip, $x_line) + 0.82}]
    rect m6 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# ---------------------------------------------------------------- devices

# A MIM unit turned so that its TopMetal1 strip runs across it in x. The
# strip covers a tenth of the unit (ccov 10), because the fringe of the
# top plate to the substrate is most of what the switched-off plate
# carries, and it grows with the strip's edge.
proc mim {name size cx cy} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75 ccov 10 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell 90 child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
    identify $name
    select clear
}

# One leaker segment: ten straight rhigh strips of 25u side by side,
# joined in series by Metal2 bars at alternate ends. Magic's snake
# resistor is not used, because its extraction from the GDS shorts both
# ends, and the guard ring is left off, because the implants that mark
# the resistor would cover its taps. Returns the x of the outer strips'
# top terminals, left first.
proc leaker {name cx cy} {
    global y_pad
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh $name w 0.5 l 25 nx 10 guard 0 bar 0 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
    identify $name
    select clear
    set y_bottom [expr {2 * $cy - $y_pad}]
    for {set i 0} {$i < 9} {incr i} {
        set x [expr {$cx - 4.41 + 0.98 * $i}]
        set y [expr {$i % 2 == 0 ? $y_bottom : $y_pad}]
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.185}] [expr {$x + 0.98 + 0.18}] [expr {$y + 0.185}]
    }
    return [list [expr {$cx - 4.41}] [expr {$cx + 4.41}]]
}

# Hv tap row under or over a device row, with its Metal1 rail
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {set diff hvpsd; set cont hvpsc} else {set diff hvnsd; set cont hvnsc}
    rect $diff [expr {$x1 - 0.15}] [expr {$y - 0.2}] [expr {$x2 + 0.15}] [expr {$y + 0.2}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y - 0.13}] [expr {$x2 + 0.15}] [expr {$y + 0.13}]
    cut $cont $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# ---------------------------------------------------------------- range gate and switch

# Range switch of one node, drawn in the centre gap beside the switched
# unit of its node, with its drain rail to the bottom-plate line at x_line. dir is +1 for C1,
# whose gate sits on the right, and -1 for C2. The sources are the even
# strips, so only the two odd strips carry the bottom plate.
proc range_switch {node dir xs ys x_line} {
    global switch_w xc y_pad
    set h [expr {$switch_w / 2.0}]
    set y_rail [expr {$ys + 1.0}]
    device sg13_hv_nmos xswitch$node $switch_w 0.45 4 $xs $ys
    set strips {}
    for {set i 0} {$i <= 4} {incr i} {lappend strips [strip_x $xs 0.45 4 $i]}
    set y_row_tap [expr {$ys - $h - 0.7}]
    foreach i {0 2 4} {
        set x [lindex $strips $i]
        rect m1 [expr {$x - 0.15}] [expr {$y_row_tap - 0.13}] [expr {$x + 0.15}] [expr {$ys - $h + 0.1}]
    }
    foreach i {1 3} {
        set x [lindex $strips $i]
        cut via2 [expr {$x - 0.1}] [expr {$y_rail - 0.1}] [expr {$x + 0.1}] [expr {$y_rail + 0.1}]
    }
    hwire 3 $x_line [lindex $strips [expr {$dir > 0 ? 1 : 3}]] $y_rail
    top_via $x_line $y_rail
    stack $x_line $y_rail 3 5

    # tap row, reaching the centre where both switches share one via down
    # to the vss rail
    tap p [expr {min($xc, [lindex $strips 0] - 0.1)}] [expr {max($xc, [lindex $strips 4] + 0.1)}] $y_row_tap

    # bottom plate down to the leaker on Metal4
    stack $x_line $y_pad 2 4
    vwire 4 $x_line $y_pad $y_rail

    # gate strap carried past the strips towards the centre, clear of the
    # bottom-plate line
    set y_strap [expr {$ys + $h + 0.22}]
    set x_strap [expr {$xs - $dir * 2.4}]
    set x_end [lindex $strips [expr {$dir > 0 ? 0 : 4}]]
    rect m1 [expr {min($x_end, $x_strap)}] [expr {$y_strap - 0.08}] [expr {max($x_end, $x_strap)}] [expr {$y_strap + 0.08}]
    stack $x_strap $y_strap 1 4
    return [list $x_strap $y_strap]
}

# NAND gate of one node in the strip under the array, driving the switch
# gate whose strap via is at (x_gate, y_strap). n1 and p1 take range, n2
# and p2 released.
proc range_gate {node dir x_gate y_strap y_wire} {
    global xc y_nmos y_pmos y_tap y_ntap y_range y_released y_vdd
    set xn [expr {$xc + $dir * 60.0}]
    set x2 [expr {$xn + $dir * 2.0}]
    device sg13_hv_nmos xnandn1_$node 2 0.45 1 $xn $y_nmos
    device sg13_hv_nmos xnandn2_$node 2 0.45 1 $x2 $y_nmos
    device sg13_hv_pmos xnandp1_$node 2 0.45 1 $xn $y_pmos
    device sg13_hv_pmos xnandp2_$node 2 0.45 1 $x2 $y_pmos
    set out   [expr {$xn - $dir * 0.415}]
    set inner [expr {$xn + $dir * 0.415}]
    set x2in  [expr {$x2 - $dir * 0.415}]
    set x2out [expr {$x2 + $dir * 0.415}]

    # series node, vdd and vss of the gate
    hwire 1 $inner $x2in $y_nmos
    hwire 1 $inner $x2in $y_pmos
    set x_mid [expr {$xn + $dir * 1.0}]
    vwire 1 $x_mid $y_pmos $y_ntap
    rect m1 [expr {$x2out - 0.15}] [expr {$y_tap - 0.13}] [expr {$x2out + 0.15}] [expr {$y_nmos - 0.8}]

    # output: n1 and p1 on Metal2, p2 joined on Metal3, then to the switch
    rect m2 [expr {$out - 0.1}] [expr {$y_nmos - 0.9}] [expr {$out + 0.1}] [expr {$y_pmos + 0.9}]
    set y_bar [expr {$y_pmos - 0.5}]
    foreach x [list $out $x2out] {
        cut via2 [expr {$x - 0.1}] [expr {$y_bar - 0.1}] [expr {$x + 0.1}] [expr {$y_bar + 0.1}]
    }
    hwire 3 $out $x2out $y_bar
    rect m2 [expr {$out - 0.19}] [expr {$y_wire - 0.15}] [expr {$out + 0.19}] [expr {$y_wire + 0.15}]
    cut via2 [expr {$out - 0.1}] [expr {$y_wire - 0.1}] [expr {$out + 0.1}] [expr {$y_wire + 0.1}]
    hwire 3 $x_gate $out $y_wire
    stack $x_gate $y_wire 3 4
    vwire 4 $x_gate $y_wire $y_strap

    # gate inputs down to their buses on Metal3
    set x_range [expr {$xn - $dir * 1.6}]
    set x_released [expr {$xn + $dir * 3.6}]
    foreach {xa x_stack y_bus} [list $xn $x_range $y_range $x2 $x_released $y_released] {
        foreach y [list $y_nmos $y_pmos] {
            set yg [expr {$y + 1.22}]
            rect m1 [expr {min($xa, $x_stack)}] [expr {$yg - 0.08}] [expr {max($xa, $x_stack)}] [expr {$yg + 0.08}]
            stack $x_stack $yg 1 4
        }
        vwire 4 $x_stack $y_bus [expr {$y_pmos + 1.22}]
        stack $x_stack $y_bus 3 4
    }

    # vss strap from the tap row to the bottom rail, n tap row over the PMOS
    set x_tap1 [expr {$x2out + $dir * 0.6}]
    vwire 1 $x_tap1 0.5 $y_tap
    set x_n0 [expr {$out - $dir * 0.4}]
    set x_n1 [expr {$x2out + $dir * 0.4}]
    tap n [expr {min($x_n0, $x_n1)}] [expr {max($x_n0, $x_n1)}] $y_ntap
    vwire 1 $x_mid $y_ntap [expr {$y_vdd + 0.5}]
    rect nwell [expr {min($x_n0, $x_n1) - 1.0}] [expr {$y_pmos - 1.62}] \
        [expr {max($x_n0, $x_n1) + 1.0}] [expr {$y_ntap + 0.9}]
    return $x_tap1
}

# Four leaker segments in series from the bottom plate outwards, the last
# one ending on the vss rail.
proc leaker_chain {node dir x_line} {
    global xc y_leak y_pad
    set previous ""
    foreach k {0 1 2 3} letter {a b c d} {
        set cx [expr {$xc + $dir * (8.0 + 5.4 + 11.4 * $k)}]
        lassign [leaker xleak$node$letter $cx $y_leak] left right
        if {$dir > 0} {set near $left; set far $right} else {set near $right; set far $left}
        if {$previous eq ""} {
            hwire 2 $x_line $near $y_pad
        } else {
            hwire 2 $previous $near $y_pad
        }
        set previous $far
    }
    set x_vss [expr {$previous + $dir * 2.3}]
    hwire 2 $previous $x_vss $y_pad
    stack $x_vss $y_pad 1 2
    vwire 1 $x_vss 1.0 $y_pad
}

# ---------------------------------------------------------------- array

# Common centroid: every part of C1 and C2 has one unit in each row, at
# mirrored columns. Fixed units take the outer columns, so their Metal5
# plates reach the vss rails at the edges. The two bottom-plate lines run
# down the centre gap and cross once in the channel, and each switch sits
# in the gap beside the switched unit of its node in the bottom row.
proc cap_pair_cell {} {
    global unit unit_sw big big_sw column size width height xc x_left x_right line_offset
    global y_row0 y_row1 y_mid y_top1 y_vss_mid y_top2 y_cross
    global y_vss_top y_vdd y_vdd_top y_range y_released y_tap y_gate1 y_gate2 switch_w
    cellname create cap_pair
    load cap_pair

    set cy0 [expr {$y_row0 + $big_sw / 2.0}]
    set cy1 [expr {$y_row1 + $big_sw / 2.0}]
    foreach c {0 1 2 3} {set cx($c) [expr {$column($c) + $size($c) / 2.0}]}
    set row0_top [expr {$y_row0 + $big_sw}]

    # units
    mim xfixed1a  $unit    $cx(0) $cy1
    mim xswmain1a $unit_sw $cx(1) $cy1
    mim xswmain2a $unit_sw $cx(2) $cy1
    mim xfixed2a  $unit    $cx(3) $cy1
    mim xfixed2b  $unit    $cx(0) $cy0
    mim xswmain2b $unit_sw $cx(1) $cy0
    mim xswmain1b $unit_sw $cx(2) $cy0
    mim xfixed1b  $unit    $cx(3) $cy0

    # vss rails on Metal5 at both edges, joined to the bottom rail
    rect m5 0 0 2.5 [expr {$height - 1.65}]
    rect m5 [expr {$width - 2.5}] 0 $width [expr {$height - 1.65}]
    foreach x [list 1.25 [expr {$width - 1.25}]] {stack $x 1.0 1 5}
    foreach cy [list $cy0 $cy1] {
        rect m5 2.0 [expr {$cy - 5.0}] [expr {$column(0) + 1.0}] [expr {$cy + 5.0}]
        rect m5 [expr {$column(3) + $big - 1.0}] [expr {$cy - 5.0}] [expr {$width - 2.0}] [expr {$cy + 5.0}]
    }

    # channel: top1, a vss shield and top2 on Metal4, each top track
    # widened under the bottom-plate crossing of its own node
    hwire 4 0.2 [expr {$cx(3) - 6.0}] $y_top1
    hwire 4 1.25 [expr {$width - 1.25}] $y_vss_mid
    hwire 4 [expr {$cx(0) + 6.0}] [expr {$width - 0.2}] $y_top2
    foreach x [list 1.25 [expr {$width - 1.25}]] {stack $x $y_vss_mid 4 5}
    rect m4 [expr {$x_left - 0.82}] [expr {$y_top1 - 1.0}] [expr {$x_right + 0.82}] [expr {$y_top1 + 1.0}]
    rect m4 [expr {$xc - 0.82}] [expr {$y_top2 - 1.0}] [expr {$x_right + 0.82}] [expr {$y_top2 + 1.0}]

    # fixed units: top plates to their node's track
    tm1_drop [expr {$cx(0) - 6.0}] $cy1 $y_top1
    tm1_drop [expr {$cx(3) + 6.0}] $cy1 $y_top2
    tm1_drop [expr {$cx(0) + 6.0}] $cy0 $y_top2
    tm1_drop [expr {$cx(3) - 6.0}] $cy0 $y_top1

    # switched units: bottom plates to their node's track
    m5_drop [expr {$column(1) + 6.0}] $y_row1 $y_top1
    m5_drop [expr {$column(2) + $big_sw - 6.0}] $y_row1 $y_top2
    m5_drop [expr {$column(1) + 12.0}] $row0_top $y_top2
    m5_drop [expr {$column(2) + $big_sw - 12.0}] $row0_top $y_top1

    # switches in the gap beside the bottom-row switched units
    set y_s [expr {$y_row0 + 4.5}]

    # Metal5 of each line's own node under the line: the plates of the
    # switched units beside the gap reach under it, with a hole round the
    # vias down to the switches.
    set outer1 [expr {$column(1) + $big_sw - 0.5}]
    set outer2 [expr {$column(2) + 0.5}]
    rect m5 $outer1 $y_row1 [expr {$xc - 0.5}] [expr {$y_row1 + $big_sw}]
    rect m5 [expr {$xc + 0.5}] $y_row1 $outer2 [expr {$y_row1 + $big_sw}]
    foreach {x0 x1 x_hole} [list $outer1 [expr {$xc - 0.5}] $x_left [expr {$xc + 0.5}] $outer2 $x_right] {
        rect m5 $x0 [expr {$y_s + 1.1}] $x1 $row0_top
        rect m5 $x0 $y_row0 $x1 [expr {$y_s - 1.1}]
        if {$x_hole < $xc} {
            rect m5 $x0 $y_row0 [expr {$x_hole - 1.1}] $row0_top
        } else {
            rect m5 [expr {$x_hole + 1.1}] $y_row0 $x1 $row0_top
        }
    }

    # Bottom plates: bottom1 runs from the left unit in the top row to the
    # right one in the bottom row, bottom2 the other way, bridged under
    # bottom1 in the channel.
    set x_plate1 [expr {$column(1) + $big_sw - 2.0}]
    set x_plate2 [expr {$column(2) + 2.0}]
    tm1_v $x_left $y_top1 $cy1
    strip_tab $x_plate1 $x_left $cy1
    tm1_h $x_left $x_right $y_top1
    tm1_v $x_right $y_s $y_top1
    strip_tab $x_plate2 $x_right $cy0

    tm1_v $x_right $y_top2 $cy1
    strip_tab $x_plate2 $x_right $cy1
    tm1_h $xc $x_right $y_top2
    top_via $xc $y_top2
    rect m5 [expr {$xc - 0.5}] $y_cross [expr {$xc + 0.5}] $y_top2
    top_via $xc $y_cross
    tm1_h $x_left $xc $y_cross
    tm1_v $x_left $y_s $y_cross
    strip_tab $x_plate1 $x_left $cy0

    # supply rails, the vss tap row and the range and released buses
    rect m1 0 0 $width $y_vss_top
    rect m2 0 0 $width 1.4
    foreach m {m1 m2} {rect $m 0 $y_vdd $width $y_vdd_top}
    cut via1 3.5 0.5 [expr {$width - 3.5}] 1.0
    cut via1 3.5 [expr {$y_vdd + 0.4}] [expr {$width - 3.5}] [expr {$y_vdd_top - 0.4}]
    hwire 3 0.2 [expr {$xc + 60.0 - 1.6}] $y_range
    hwire 3 0.2 [expr {$xc + 60.0 + 3.6}] $y_released

    # switches and their gates in the strip below
    lassign [range_switch 1 1 [expr {$xc + 3.0}] [expr {$y_s - 1.0}] $x_right] xg1 yg1
    lassign [range_switch 2 -1 [expr {$xc - 3.0}] [expr {$y_s - 1.0}] $x_left] xg2 yg2
    set x_tap1 [range_gate 1 1 $xg1 $yg1 $y_gate1]
    set x_tap2 [range_gate 2 -1 $xg2 $yg2 $y_gate2]
    tap p $x_tap2 [expr {$xc - 56.0}] $y_tap
    tap p [expr {$xc + 56.0}] $x_tap1 $y_tap
    set y_switch_tap [expr {$y_s - 1.0 - $switch_w / 2.0 - 0.7}]
    stack $xc $y_switch_tap 1 4
    vwire 4 $xc 1.0 $y_switch_tap
    stack $xc 1.0 1 4
    leaker_chain 1 1 $x_right
    leaker_chain 2 -1 $x_left

    flush_cuts
    label_port vdd      m2 0.3 [expr {($y_vdd + $y_vdd_top) / 2.0}] 1
    label_port vss      m2 [expr {$width / 2.0}] 0.3 2
    label_port top1     m4 0.3 $y_top1 3
    label_port top2     m4 [expr {$width - 0.3}] $y_top2 4
    label_port range    m3 0.3 $y_range 5
    label_port released m3 0.3 $y_released 6
}

if {[catch {
    cap_pair_cell
    write_cell cap_pair
} message]} {
    puts stderr "cap_pair.tcl: $message"
    exit 1
}
quit -noprompt
