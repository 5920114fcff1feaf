# ----------------------------------------------------------------------
# cap_pair.tcl  Magic layout of both integrating capacitor banks
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- sizes

set unit      35.95
set trim      13.37
set rim       0.6
set big       [expr {$unit + 2 * $rim}]
set small     [expr {$trim + 2 * $rim}]
set side_gap  4.0
set centre_gap 22.0
set edge      5.0
set tm1       1.64

# columns of the big units and the centre of the array
set column(0) $edge
set column(1) [expr {$edge + $big + $side_gap}]
set column(2) [expr {$column(1) + $big + $centre_gap}]
set column(3) [expr {$column(2) + $big + $side_gap}]
set width     [expr {$column(3) + $big + $edge}]
set xc        [expr {$column(1) + $big + $centre_gap / 2.0}]

# rows, bottom to top
set y_vss_top  2.0
set y_leak     15.5
set y_pad      [expr {$y_leak + 12.74}]
set y_range    29.6
set y_released 30.8
set switch_w   4.0
set y_tap      32.4
set y_switch   [expr {$y_tap + $switch_w / 2.0 + 0.7}]
set y_drain    [expr {$y_switch + 1.0}]
set y_gate     [expr {$y_switch + $switch_w / 2.0 + 0.22}]
set y_nmos     [expr {$y_tap + 1.7}]
set y_pmos     [expr {$y_nmos + 4.6}]
set y_ntap     [expr {$y_pmos + 1.9}]
set y_vdd      41.4
set y_vdd_top  43.0
set y_low_top1 45.0
set y_low_vss  47.0
set y_low_top2 49.0
set y_trim     50.6
set y_row0     66.0
set y_mid_top1 [expr {$y_row0 + $big + 1.85}]
set y_mid_vss  [expr {$y_mid_top1 + 2.0}]
set y_mid_top2 [expr {$y_mid_top1 + 4.0}]
set y_row1     [expr {$y_mid_top2 + 2.2}]
set height     [expr {$y_row1 + $big + 1.65}]

# bottom-plate lines in the centre gap, far enough apart that C1 and C2
# barely couple through them
set line_offset 4.0
set x_line2 [expr {$xc - $line_offset}]
set x_line1 [expr {$xc + $line_offset}]

# ---------------------------------------------------------------- primitives

# TopMetal1 line of minimum width, horizontal or vertical
proc tm1_h {x1 x2 y} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect m6 [expr {$x1 - 0.82}] [expr {$y - 0.82}] [expr {$x2 + 0.82}] [expr {$y + 0.82}]
}

proc tm1_v {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect m6 [expr {$x - 0.82}] [expr {$y1 - 0.82}] [expr {$x + 0.82}] [expr {$y2 + 0.82}]
}

# TopVia1 with its Metal5 and TopMetal1 pads
proc top_via {x y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    cut via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Metal5 tab of width 1.0 from a bottom plate to a via on a Metal4 track
proc m5_drop {x y_plate y_track} {
    set low [expr {min($y_plate, $y_track) - 0.5}]
    set high [expr {max($y_plate, $y_track) + 0.5}]
    rect m5 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
    stack $x $y_track 4 5
}

# TopMetal1 tab from a top plate down to a Metal4 track
proc tm1_drop {x y_plate y_track} {
    tm1_v $x $y_plate $y_track
    top_via $x $y_track
    stack $x $y_track 4 5
}

# Metal5 bridge under a TopMetal1 line, from x1 to x2 at y
proc bridge {x1 x2 y} {
    top_via $x1 $y
    top_via $x2 $y
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect m5 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

# ---------------------------------------------------------------- devices

proc mim {name size cx cy} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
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

# Range switch of one node and its NAND gate. dir is +1 on the right
# half and -1 on the left half. The sources are even strips, so only the
# two odd strips carry the bottom plate.
proc switch_and_gate {node dir} {
    global xc line_offset switch_w y_switch y_drain y_gate y_nmos y_pmos y_tap y_ntap y_range y_released y_vdd
    set xs [expr {$xc + $dir * 6.0}]
    set xn [expr {$xc + $dir * 56.0}]
    set x_line [expr {$xc + $dir * $line_offset}]

    device sg13_hv_nmos xswitch$node $switch_w 0.45 4 $xs $y_switch
    set strips {}
    for {set i 0} {$i <= 4} {incr i} {lappend strips [strip_x $xs 0.45 4 $i]}
    foreach i {0 2 4} {
        set x [lindex $strips $i]
        rect m1 [expr {$x - 0.15}] [expr {$y_tap - 0.13}] [expr {$x + 0.15}] [expr {$y_switch - $switch_w / 2.0 + 0.1}]
    }
    foreach i {1 3} {
        set x [lindex $strips $i]
        cut via2 [expr {$x - 0.1}] [expr {$y_drain - 0.1}] [expr {$x + 0.1}] [expr {$y_drain + 0.1}]
    }
    set x_far [lindex $strips [expr {$dir > 0 ? 3 : 1}]]
    hwire 3 $x_line $x_far $y_drain

    # gate strap carried past the outer strip to its via
    set x_strap [expr {$xs + $dir * 3.5}]
    set x_end [lindex $strips [expr {$dir > 0 ? 4 : 0}]]
    rect m1 [expr {min($x_end, $x_strap)}] [expr {$y_gate - 0.08}] [expr {max($x_end, $x_strap)}] [expr {$y_gate + 0.08}]
    stack $x_strap $y_gate 1 3

    # NAND: n1 and p1 take range, n2 and p2 released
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

    # output: n1 and p1 on Metal2, p2 joined on Metal3, then on to the switch
    rect m2 [expr {$out - 0.1}] [expr {$y_nmos - 0.9}] [expr {$out + 0.1}] [expr {max($y_gate + 0.15, $y_pmos + 0.9)}]
    set y_bar [expr {$y_pmos - 0.5}]
    foreach x [list $out $x2out] {
        cut via2 [expr {$x - 0.1}] [expr {$y_bar - 0.1}] [expr {$x + 0.1}] [expr {$y_bar + 0.1}]
    }
    hwire 3 $out $x2out $y_bar
    rect m2 [expr {$out - 0.19}] [expr {$y_gate - 0.15}] [expr {$out + 0.19}] [expr {$y_gate + 0.15}]
    cut via2 [expr {$out - 0.1}] [expr {$y_gate - 0.1}] [expr {$out + 0.1}] [expr {$y_gate + 0.1}]
    hwire 3 $x_strap $out $y_gate

    # gate inputs down to their buses on Metal3
    set x_range [expr {$xn - $dir * 1.6}]
    set x_released [expr {$xn + $dir * 3.6}]
    foreach {xa xb x_stack y_bus} [list $xn $xn $x_range $y_range $x2 $x2 $x_released $y_released] {
        foreach y [list $y_nmos $y_pmos] {
            set yg [expr {$y + 1.22}]
            rect m1 [expr {min($xa, $x_stack)}] [expr {$yg - 0.08}] [expr {max($xb, $x_stack)}] [expr {$yg + 0.08}]
            stack $x_stack $yg 1 4
        }
        vwire 4 $x_stack $y_bus [expr {$y_pmos + 1.22}]
        stack $x_stack $y_bus 3 4
    }

    # taps: one p row from the switch to the gate, tied to vss at its outer
    # end, and an n row over the PMOS tied to the vdd rail
    set x_tap0 [expr {$xs - $dir * 2.8}]
    set x_tap1 [expr {$x2out + $dir * 0.6}]
    tap p [expr {min($x_tap0, $x_tap1)}] [expr {max($x_tap0, $x_tap1)}] $y_tap
    vwire 1 $x_tap1 0.5 $y_tap
    set x_n0 [expr {$out - $dir * 0.4}]
    set x_n1 [expr {$x2out + $dir * 0.4}]
    tap n [expr {min($x_n0, $x_n1)}] [expr {max($x_n0, $x_n1)}] $y_ntap
    vwire 1 $x_mid $y_ntap [expr {$y_vdd + 0.5}]
    rect nwell [expr {min($x_n0, $x_n1) - 1.0}] [expr {$y_pmos - 1.62}] \
        [expr {max($x_n0, $x_n1) + 1.0}] [expr {$y_ntap + 0.9}]
}

# Four leaker segments in series from the bottom plate outwards, the last
# one ending on the switch's tap row at vss.
proc leaker_chain {node dir} {
    global xc line_offset y_leak y_pad y_drain y_tap
    set x_line [expr {$xc + $dir * $line_offset}]
    set previous ""
    foreach k {0 1 2 3} letter {a b c d} {
        set cx [expr {$xc + $dir * (5.0 + 5.4 + 11.4 * $k)}]
        lassign [leaker xleak$node$letter $cx $y_leak] left right
        if {$dir > 0} {set near $left; set far $right} else {set near $right; set far $left}
        if {$previous eq ""} {
            hwire 2 $x_line $near $y_pad
        } else {
            hwire 2 $previous $near $y_pad
        }
        set previous $far
    }
    vwire 1 $previous $y_pad $y_tap
    rect m2 [expr {$previous - 0.18}] [expr {$y_pad - 0.3}] [expr {$previous + 0.18}] [expr {$y_pad + 0.3}]
    stack $x_line $y_pad 2 4
    vwire 4 $x_line $y_pad $y_drain
}

# ---------------------------------------------------------------- array

# Common centroid: every part of C1 and C2 has one unit in each row, at
# mirrored columns, and the trim units sit T1 T2 T2 T1 in a row of their
# own. Fixed units take the outer columns, so their Metal5 plates reach
# the vss rails at the edges.
proc cap_pair_cell {} {
    global unit trim big small column width height xc x_line1 x_line2 tm1 line_offset
    global y_row0 y_row1 y_trim y_mid_top1 y_mid_vss y_mid_top2 y_low_top1 y_low_vss y_low_top2
    global y_vss_top y_vdd y_vdd_top y_range y_released y_drain
    cellname create cap_pair
    load cap_pair

    set half [expr {$big / 2.0}]
    set cy0 [expr {$y_row0 + $half}]
    set cy1 [expr {$y_row1 + $half}]
    foreach c {0 1 2 3} {set cx($c) [expr {$column($c) + $half}]}

    # units
    mim xfixed1a  $unit $cx(0) $cy1
    mim xswmain1a $unit $cx(1) $cy1
    mim xswmain2a $unit $cx(2) $cy1
    mim xfixed2a  $unit $cx(3) $cy1
    mim xfixed2b  $unit $cx(0) $cy0
    mim xswmain2b $unit $cx(1) $cy0
    mim xswmain1b $unit $cx(2) $cy0
    mim xfixed1b  $unit $cx(3) $cy0
    set ct [expr {$y_trim + $small / 2.0}]
    set t2l [expr {$column(1) + $big - $small / 2.0}]
    set t2r [expr {$column(2) + $small / 2.0}]
    set t1l [expr {$t2l - $small - 3.0}]
    set t1r [expr {$t2r + $small + 3.0}]
    mim xswtrim1a $trim $t1l $ct
    mim xswtrim2a $trim $t2l $ct
    mim xswtrim2b $trim $t2r $ct
    mim xswtrim1b $trim $t1r $ct

    # vss rails on Metal5 at both edges, joined to the bottom rail
    rect m5 0 0 2.5 [expr {$height - 1.65}]
    rect m5 [expr {$width - 2.5}] 0 $width [expr {$height - 1.65}]
    foreach x [list 1.25 [expr {$width - 1.25}]] {stack $x 1.0 1 5}
    foreach cy [list $cy0 $cy1] {
        rect m5 2.0 [expr {$cy - 5.0}] [expr {$column(0) + 1.0}] [expr {$cy + 5.0}]
        rect m5 [expr {$column(3) + $big - 1.0}] [expr {$cy - 5.0}] [expr {$width - 2.0}] [expr {$cy + 5.0}]
    }

    # middle channel: top1, a vss shield and top2 on Metal4
    hwire 4 0.2 [expr {$cx(3) - 6.0}] $y_mid_top1
    hwire 4 1.25 [expr {$width - 1.25}] $y_mid_vss
    hwire 4 [expr {$cx(0) + 6.0}] [expr {$width - 0.2}] $y_mid_top2
    foreach x [list 1.25 [expr {$width - 1.25}]] {stack $x $y_mid_vss 4 5}

    # fixed units: top plates to their node's track
    tm1_drop [expr {$cx(0) - 6.0}] $cy1 $y_mid_top1
    tm1_drop [expr {$cx(3) + 6.0}] $cy1 $y_mid_top2
    tm1_drop [expr {$cx(0) + 6.0}] $cy0 $y_mid_top2
    tm1_drop [expr {$cx(3) - 6.0}] $cy0 $y_mid_top1

    # switched units: bottom plates to their node's track
    m5_drop [expr {$column(1) + 6.0}] $y_row1 $y_mid_top1
    m5_drop [expr {$column(2) + $big - 6.0}] $y_row1 $y_mid_top2
    m5_drop [expr {$column(1) + 12.0}] [expr {$y_row0 + $big}] $y_mid_top2
    m5_drop [expr {$column(2) + $big - 12.0}] [expr {$y_row0 + $big}] $y_mid_top1

    # bottom1: a TopMetal1 track in the middle channel, bridged under the
    # bottom2 line, and a line down the centre gap to its switch
    set x1l [expr {$column(1) + $big - 6.0}]
    set x1r [expr {$column(2) + 6.0}]
    set x_bridge [expr {$x_line2 - 3.3}]
    tm1_v $x1l $cy1 $y_mid_top1
    tm1_v $x1r $cy0 $y_mid_top1
    tm1_h $x1l $x_bridge $y_mid_top1
    tm1_h $x_line1 $x1r $y_mid_top1
    bridge $x_bridge $x_line1 $y_mid_top1
    tm1_v $x_line1 $y_drain $y_mid_top1

    # bottom2: one line up the centre gap, met from the side by both units
    set y_top2_tab [expr {$y_row1 + 4.0}]
    tm1_v $x_line2 $y_drain $y_top2_tab
    tm1_h [expr {$column(2) + 1.0}] $x_line2 $y_top2_tab
    tm1_h [expr {$column(1) + $big - 1.0}] $x_line2 $cy0

    # Metal5 under the lines, on the line's own node, takes their
    # capacitance off the substrate: the plates of the switched units
    # beside the gap reach under the lines, and the Metal4 of top1 widens
    # under the bottom1 tracks.
    set shield_edge [expr {$line_offset - 1.32}]
    rect m5 [expr {$column(1) + $big - 0.5}] $y_row0 [expr {$xc - $shield_edge}] [expr {$y_row0 + $big}]
    rect m5 [expr {$xc + $shield_edge}] $y_row0 [expr {$column(2) + 0.5}] [expr {$y_row0 + $big}]
    rect m5 [expr {$xc - $shield_edge - 2.64}] $y_row1 [expr {$column(2) + 0.5}] [expr {$y_row1 + 8.0}]
    rect m4 [expr {$x1l - 0.82}] [expr {$y_mid_top1 - 1.3}] [expr {$x1r + 0.82}] [expr {$y_mid_top1 + 1.3}]

    # trim units: T1 to a low bottom1 track, T2 to the bottom2 line, the
    # right one by a bridge under the bottom1 line
    tm1_v [expr {$t1l + 3.0}] $ct $y_low_top1
    tm1_v [expr {$t1r - 3.0}] $ct $y_low_top1
    tm1_h [expr {$t1l + 3.0}] $x_bridge $y_low_top1
    tm1_h $x_line1 [expr {$t1r - 3.0}] $y_low_top1
    bridge $x_bridge $x_line1 $y_low_top1
    rect m4 [expr {$t1l + 2.18}] [expr {$y_low_top1 - 1.3}] [expr {$t1r - 2.18}] [expr {$y_low_top1 + 1.3}]
    tm1_h [expr {$t2l + $small / 2.0 - 1.0}] $x_line2 $ct
    set x_right [expr {$x_line1 + 3.3}]
    tm1_h $x_right [expr {$t2r - $small / 2.0 + 1.0}] $ct
    bridge $x_right $x_line2 $ct
    m5_drop [expr {$t1l - 3.0}] $y_trim $y_low_top1
    m5_drop [expr {$t1r + 3.0}] $y_trim $y_low_top1
    m5_drop $t2l $y_trim $y_low_top2
    m5_drop $t2r $y_trim $y_low_top2

    # low channel and the spines that join it to the middle one
    hwire 4 3.6 [expr {$t1r + 3.0}] $y_low_top1
    hwire 4 1.25 [expr {$width - 1.25}] $y_low_vss
    hwire 4 $t2l [expr {$width - 3.6}] $y_low_top2
    foreach x [list 1.25 [expr {$width - 1.25}]] {stack $x $y_low_vss 4 5}
    vwire 3 3.6 $y_low_top1 $y_mid_top1
    stack 3.6 $y_low_top1 3 4
    stack 3.6 $y_mid_top1 3 4
    set x_spine [expr {$width - 3.6}]
    vwire 3 $x_spine $y_low_top2 $y_mid_top2
    stack $x_spine $y_low_top2 3 4
    stack $x_spine $y_mid_top2 3 4

    # line ends down to the switch drains
    foreach x [list $x_line1 $x_line2] {
        top_via $x $y_drain
        stack $x $y_drain 3 5
    }

    # supply rails and the range and released buses
    rect m1 0 0 $width $y_vss_top
    rect m2 0 0 $width 1.4
    foreach m {m1 m2} {rect $m 0 $y_vdd $width $y_vdd_top}
    cut via1 3.5 0.5 [expr {$width - 3.5}] 1.0
    cut via1 3.5 [expr {$y_vdd + 0.4}] [expr {$width - 3.5}] [expr {$y_vdd_top - 0.4}]
    hwire 3 0.2 [expr {$xc + 56.0 - 1.6}] $y_range
    hwire 3 0.2 [expr {$xc + 56.0 + 3.6}] $y_released

    switch_and_gate 1 1
    switch_and_gate 2 -1
    leaker_chain 1 1
    leaker_chain 2 -1

    flush_cuts
    label_port vdd      m2 0.3 [expr {($y_vdd + $y_vdd_top) / 2.0}] 1
    label_port vss      m2 [expr {$width / 2.0}] 0.3 2
    label_port top1     m4 0.3 $y_mid_top1 3
    label_port top2     m4 [expr {$width - 0.3}] $y_mid_top2 4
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
