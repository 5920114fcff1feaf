# ----------------------------------------------------------------------
# vdta.tcl  Magic layout of the VDTA, squarer and transconductor
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# ---------------------------------------------------------------- devices

# Tap row under a device, joined to the device's source strips (odd
# strips) when tie_source is set. Returns the y of the row centre.
proc tap_row {kind cx cy w l nf xleft tie_source} {
    set h [expr {$w / 2.0}]
    set x0 [strip_x $cx $l $nf 0]
    set x1 [strip_x $cx $l $nf $nf]
    set yc [expr {$cy - $h - 0.7}]
    if {$kind eq "p"} {set diff hvpsd; set cont hvpsc} else {set diff hvnsd; set cont hvnsc}
    rect $diff [expr {$x0 - 0.15}] [expr {$yc - 0.2}] [expr {$x1 + 0.15}] [expr {$yc + 0.2}]
    rect m1 $xleft [expr {$yc - 0.13}] [expr {$x1 + 0.15}] [expr {$yc + 0.13}]
    cut $cont $x0 [expr {$yc - 0.08}] $x1 [expr {$yc + 0.08}]
    if {$tie_source} {
        for {set i 1} {$i <= $nf} {incr i 2} {
            set x [strip_x $cx $l $nf $i]
            rect m1 [expr {$x - 0.15}] [expr {$yc - 0.13}] [expr {$x + 0.15}] [expr {$cy - $h + 0.2}]
        }
    }
    return $yc
}

# Metal3 rail through a device at height dy, with a cut on each listed strip
proc rail {cx cy l nf dy strips xleft} {
    set y [expr {$cy + $dy}]
    set xr $xleft
    foreach i $strips {
        set x [strip_x $cx $l $nf $i]
        cut via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$x > $xr} {set xr $x}
    }
    rect m3 $xleft [expr {$y - 0.15}] [expr {$xr + 0.15}] [expr {$y + 0.15}]
    return $y
}

# gate strap carried to the left of the device
proc gate_exit {cx cy w l nf xleft} {
    set y [expr {$cy + $w / 2.0 + 0.22}]
    rect m1 $xleft [expr {$y - 0.105}] [strip_x $cx $l $nf 0] [expr {$y + 0.105}]
    return $y
}

# ---------------------------------------------------------------- trunks

# Vertical Metal4 trunks on the left of a cell; a stub on metal 3 or 5
# ends on its trunk with one cut.
proc trunks {names x0 y0 y1} {
    set k 0
    foreach net $names {
        set ::trunk($net) [expr {$x0 + 0.8 * $k}]
        vwire 4 $::trunk($net) $y0 $y1
        incr k
    }
}

proc stub {net m xstack y} {
    set tx $::trunk($net)
    hwire $m $tx $xstack $y
    if {$m == 3} {stack $tx $y 3 4} else {stack $tx $y 4 5}
}

# A terminal at (x, y) on metal 1 or metal 3, carried to its trunk on
# metal 3 (left devices) or metal 5 (devices behind another).
proc terminal {net x y from m} {
    stack $x $y $from $m
    stub $net $m $x $y
}

# ---------------------------------------------------------------- squarer

set loop_l      32
set loop_w      8.8
set loop_pitch  [expr {$loop_w + 3.1}]
set pocket_half [expr {2.5 * ($loop_l + 0.38) + 0.85}]

# One half of a loop device, 5 or 4 fingers of 32 um, with its tap row
# tied to the source. Column 0 leaves on metal 3, column 1 on metal 5.
proc pocket {name w nf cx cy d g s column} {
    set l $::loop_l
    set xstack [expr {$cx - $::pocket_half - 0.4}]
    set m [expr {$column == 0 ? 3 : 5}]
    device sg13_hv_nmos $name $w $l $nf $cx $cy
    set drains {}
    for {set i 0} {$i <= $nf} {incr i 2} {lappend drains $i}
    set ys [tap_row p $cx $cy $w $l $nf [expr {$xstack - 0.19}] 1]
    set yd [rail $cx $cy $l $nf 0.75 $drains [expr {$xstack - 0.19}]]
    set yg [gate_exit $cx $cy $w $l $nf [expr {$xstack - 0.19}]]
    terminal $g $xstack $yg 1 $m
    terminal $s $xstack $ys 1 $m
    terminal $d $xstack $yd 3 $m
}

# Two columns of five pockets. Each device has one pocket in each column,
# and the replica's pockets take the mirror places, so both share one
# centroid at the middle of the block.
proc loop_block {x0 y0 w devices isolated} {
    set inner [expr {2 * $::pocket_half}]
    set wall_side 1.6
    set wall_end 1.8
    set x1 [expr {$x0 + 2 * $wall_side + 2 * $inner + 0.8}]
    set y1 [expr {$y0 + 2 * $wall_end + 5 * $::loop_pitch - 0.8}]
    if {$isolated} {
        rect dnwell $x0 $y0 $x1 $y1
        rect nwell $x0 $y0 $x1 $y1
        foreach yc [list [expr {$y0 + 0.9}] [expr {$y1 - 0.9}]] {
            rect hvnsd [expr {$x0 + 0.7}] [expr {$yc - 0.2}] [expr {$x1 - 0.7}] [expr {$yc + 0.2}]
            rect m1 [expr {$::trunk(vdd) - 0.19}] [expr {$yc - 0.13}] [expr {$x1 - 0.7}] [expr {$yc + 0.13}]
            cut hvnsc [expr {$x0 + 0.8}] [expr {$yc - 0.08}] [expr {$x1 - 0.8}] [expr {$yc + 0.08}]
            stack $::trunk(vdd) $yc 1 4
        }
    }
    set row 0
    foreach {left right} $devices {
        set ylow [expr {$y0 + $wall_end + $row * $::loop_pitch}]
        set cy [expr {$ylow + 1.6 + $w / 2.0}]
        set column 0
        foreach spec [list $left $right] {
            lassign $spec name nf d g s
            set xlow [expr {$x0 + $wall_side + $column * ($inner + 0.8)}]
            if {$isolated} {
                rect pwell $xlow $ylow [expr {$xlow + $inner}] [expr {$ylow + $::loop_pitch - 0.8}]
            }
            pocket $name $w $nf [expr {$xlow + $::pocket_half}] $cy $d $g $s $column
            incr column
        }
        incr row
    }
    return $y1
}

# A row device (PMOS or NMOS) with its tap row tied to the source and one
# rail per drain net. rails: {net dy strips} ...
proc row_device {type name w l nf cx cy gate source rails m} {
    set kind [expr {$type eq "sg13_hv_pmos" ? "n" : "p"}]
    set xstack [expr {[strip_x $cx $l $nf 0] - 1.05}]
    device $type $name $w $l $nf $cx $cy
    set ys [tap_row $kind $cx $cy $w $l $nf [expr {$xstack - 0.19}] 1]
    set yg [gate_exit $cx $cy $w $l $nf [expr {$xstack - 0.19}]]
    terminal $gate $xstack $yg 1 $m
    terminal $source $xstack $ys 1 $m
    foreach {net dy strips} $rails {
        set y [rail $cx $cy $l $nf $dy $strips [expr {$xstack - 0.19}]]
        terminal $net $xstack $y 3 $m
    }
    if {$type eq "sg13_hv_pmos"} {
        set h [expr {$w / 2.0}]
        rect nwell [expr {[strip_x $cx $l $nf 0] - 0.8}] [expr {$ys - 0.85}] \
            [expr {[strip_x $cx $l $nf $nf] + 0.8}] [expr {$cy + $h + 0.8}]
    }
}

# Second n-tap row above a PMOS wider than 19 um, because the far edge of
# its P+ is otherwise beyond the 20 um of LU.a from the row below it.
proc top_tap {cx cy w l nf m} {
    set xstack [expr {[strip_x $cx $l $nf 0] - 1.05}]
    set x0 [strip_x $cx $l $nf 0]
    set x1 [strip_x $cx $l $nf $nf]
    set yc [expr {$cy + $w / 2.0 + 1.0}]
    rect hvnsd [expr {$x0 - 0.15}] [expr {$yc - 0.2}] [expr {$x1 + 0.15}] [expr {$yc + 0.2}]
    rect m1 [expr {$xstack - 0.19}] [expr {$yc - 0.13}] [expr {$x1 + 0.15}] [expr {$yc + 0.13}]
    cut hvnsc $x0 [expr {$yc - 0.08}] $x1 [expr {$yc + 0.08}]
    rect nwell [expr {$x0 - 0.8}] [expr {$cy + $w / 2.0}] [expr {$x1 + 0.8}] [expr {$yc + 0.9}]
    terminal vdd $xstack $yc 1 $m
}

proc squarer_cell {} {
    cellname create squarer
    load squarer
    set nets {vss pd pdb vdd ia ib nb p q c3 xr c3r vk b1 isq}
    set block_h [expr {3.6 + 5 * $::loop_pitch - 0.8}]
    set sum_w 20
    set top [expr {2 * $block_h + 1.5 + 4.0 + $sum_w + 10.0 + 6.9}]
    set ::squarer_top $top
    set x0 13.6
    set ::squarer_right [expr {$x0 + 3.2 + 4 * $::pocket_half + 0.8}]
    trunks $nets 0.8 0.0 $top

    # substrate half of the loop, sources at vss
    set ytop [loop_block $x0 0.0 8.6 {
        {xm2a 5 ib ib vss}    {xm2ra 5 xr xr vss}
        {xm3a 5 c3 ib vss}    {xm3ra 5 c3r xr vss}
        {xmb2a 5 nb nb vss}   {xmb2b 5 nb nb vss}
        {xm3rb 4 c3r xr vss}  {xm3b 5 c3 ib vss}
        {xm2rb 4 xr xr vss}   {xm2b 5 ib ib vss}
    } 0]

    # isolated half, bulk at source
    set ytop [loop_block $x0 [expr {$ytop + 1.5}] $::loop_w {
        {xm1a 5 p ia ib}      {xm1ra 5 q ia xr}
        {xmc3a 5 p ia c3}     {xmc3ra 5 q ia c3r}
        {xmb1a 5 ia ia nb}    {xmb1b 5 ia ia nb}
        {xmc3rb 4 q ia c3r}   {xmc3b 5 p ia c3}
        {xm1rb 4 q ia xr}     {xm1b 5 p ia ib}
    } 1]

    # sum mirror, interdigitated: drain strips alternate q and p
    set cy [expr {$ytop + 4.0 + $sum_w / 2.0}]
    set p_strips {}
    set q_strips {}
    for {set i 0} {$i <= 18} {incr i 2} {
        if {($i / 2) % 2 == 0} {lappend q_strips $i} else {lappend p_strips $i}
    }
    set l 14
    set cx [expr {$x0 + 2.0 + 9.5 * ($l + 0.38) + 0.15}]
    row_device sg13_hv_pmos xmpp $sum_w $l 19 $cx $cy p vdd [list p 2.0 $p_strips q 0.0 $q_strips] 3
    top_tap $cx $cy $sum_w $l 19 3
    set cx [expr {[strip_x $cx $l 19 19] + 0.15 + 3.0 + 0.5 * (7 + 0.38) + 0.15}]
    row_device sg13_hv_pmos xmpb1 8 7 1 $cx $cy b1 vdd {b1 1.0 {0}} 5

    # output cascode and its bias
    set cy [expr {$cy + $sum_w / 2.0 + 10.0}]
    set l 2
    set cx [expr {$x0 + 2.0 + 2 * ($l + 0.38) + 0.15}]
    row_device sg13_hv_pmos xmpk 10 $l 4 $cx $cy vk q {isq 2.0 {0 2 4}} 3
    set cx [expr {[strip_x $cx $l 4 4] + 0.15 + 3.7 + 1.5 * ($l + 0.38) + 0.15}]
    row_device sg13_hv_pmos xmpb2 10 $l 3 $cx $cy vk b1 {vk 1.0 {0 2}} 5
    set l 16
    set cx [expr {[strip_x $cx 2 3 3] + 0.15 + 3.5 + 0.5 * ($l + 0.38) + 0.15}]
    row_device sg13_hv_nmos xmnb 5.5 $l 1 $cx $cy nb vss {vk -0.5 {0}} 5

    # power-down switches, one above the other right of MNB
    # The centres keep each metal 5 stub clear of those of MPB2 and MNB, or
    # on the very line of one of the same net (vss, nb).
    set l 0.45
    set cx [expr {[strip_x $cx 16 1 1] + 0.15 + 3.0 + 0.5 * ($l + 0.38) + 0.15}]
    row_device sg13_hv_nmos xmnoff 1 $l 1 $cx [expr {$cy + 2.97}] pd vss {nb 0.0 {0}} 5
    row_device sg13_hv_nmos xmioff 1 $l 1 $cx [expr {$cy - 2.25}] pd vss {ia 0.0 {0}} 5
    row_device sg13_hv_pmos xmpoff 1 $l 1 $cx [expr {$cy - 7.02}] pdb vdd {p 0.0 {0}} 5

    flush_cuts
    set k 1
    foreach net {vdd vss ib ia isq pd pdb} {
        label_port $net m4 $::trunk($net) [expr {$top - 0.5}] $k
        incr k
    }
}

# ---------------------------------------------------------------- transconductor

proc gm_cell_cell {} {
    cellname create gm_cell
    load gm_cell
    set rows [list \
        [list sg13_hv_nmos 6 1.5 {
            {xtail1 3 isq {tail tie tail tie}} {xtail2 3 isq {tail tie tail tie}} {xtail3 3 isq {tail tie tail tie}}
        } vss] \
        [list sg13_hv_nmos 6 1.5 {
            {xtail4 3 isq {tail tie tail tie}} {xtaild 2 isq {isq tie isq}} {xtail5 3 isq {tail tie tail tie}}
        } vss] \
        [list sg13_hv_nmos 6 1.5 {
            {xtail6 3 isq {tail tie tail tie}} {xtail7 3 isq {tail tie tail tie}} {xtail8 3 isq {tail tie tail tie}}
        } vss] \
        [list sg13_hv_nmos 5.25 1 {
            {xdum_p1 1 tie {tie tie}} {xpairp_a 1 inp/down {loadp/up tail}} {xpairn_a 1 inn/down {loadn/up tail}}
            {xpairn_b 1 inn/down {tail loadn/up}} {xpairp_b 1 inp/down {tail loadp/up}} {xdum_p2 1 tie {tie tie}}
        } vss] \
        [list sg13_hv_pmos 6 1.1 {
            {xdum_l1 1 tie {tie tie}} {xsrcp 1 loadp/gapdown {outp/up tie}}
            {xcopyn 1 loadn/gapdown {mirn/up tie}} {xloadp 1 loadp/gapdown {loadp tie}}
            {xloadn 1 loadn/gapdown {tie loadn}} {xcopyp 1 loadp/gapdown {tie mirp/up}}
            {xsrcn 1 loadn/gapdown {tie outn/up}} {xdum_l2 1 tie {tie tie}}
            {xoffp 1 pdb/spine {loadp tie} 1 0.45} {xoffn 1 pdb/spine {tie loadn} 1 0.45}
        } vdd] \
        [list sg13_hv_nmos 4.5 3 {
            {xdum_s1 1 tie {tie tie}} {xsinkn 1 mirp/down {outn tie}} {xmirp 1 mirp/down {mirp tie}}
            {xmirn 1 mirn/down {mirn tie}} {xsinkp 1 mirn/down {outp tie}} {xdum_s2 1 tie {tie tie}}
        } vss 1.0] \
    ]
    set top [row_stack $rows 1.0 0.0]
    set xend 0
    foreach tap $::taps {set xend [expr {max($xend, [lindex $tap 2])}]}
    route_rows {pdb tail vss vdd isq inp inn outp outn} \
        {vss vdd pdb} {isq outp outn} {inp inn} [expr {$xend + 2.0}] 0.0 $top
    set ::gm_top $top
    array set ::gm_spine [array get ::spine]
    set ::gm_shields $::shields
    set ::gm_right [expr {[lindex $::shields end] + $::track + 0.5}]
    flush_cuts
    set k 1
    foreach net {vdd vss inp inn outp outn isq pdb} {
        label_port $net m4 $::spine($net) [expr {$top - 0.5}] $k
        incr k
    }
}

# ---------------------------------------------------------------- VDTA

proc vdta_cell {} {
    cellname create vdta
    load vdta
    set ring_w 2.0
    set xg 8.0
    set xs [expr {$xg + $::gm_right + 3.0}]
    set yf 8.0
    set width [expr {$xs + $::squarer_right + 7.0}]
    set gm_f_top [expr {$yf + $::gm_top}]
    set sq_f_top [expr {$yf + $::squarer_top}]

    # complementary output termination above the F transconductor, with
    # its power-down switch at the vdd end, and the pdb inverter
    set rows [list \
        [list sg13_hv_nmos 2 4 {{xterm_n 1 zc {zc tie}}} vss] \
        [list sg13_hv_pmos 6 4 {{xterm_p 1 zc {zc term/up}}} vdd] \
        [list sg13_hv_pmos 2 0.45 {{xterm_pd 1 pd {term tie}} {xpdb_p 1 pd/gapup {tie pdb/up}}} vdd] \
        [list sg13_hv_nmos 1 0.45 {{xpdb_n 1 pd/gapdown {tie pdb}}} vss] \
    ]
    set y0 [expr {$gm_f_top + 3.0}]
    set top [row_stack $rows [expr {$xg + 2.0}] $y0]
    route_rows {vss vdd zc} {vss vdd} {zc} {} [expr {$xg + 12.0}] $y0 $top
    array set tx [array get ::spine]
    set y_pd $::routed_bus(pd,3)
    set y_pdb $::routed_bus(pdb,3)
    set x_pd $::routed_right(pd,3)
    set x_pdb $::routed_right(pdb,3)
    hwire 3 0.3 $::routed_left(pd,3) $y_pd
    set pin(pd) [list 0.3 $y_pd]

    # the S row sits above the channel
    set c0 [expr {max($sq_f_top, $top + 1.0) + 2.0}]
    set ys [expr {$c0 + 10.0}]
    set height [expr {$ys + $::squarer_top + 9.0}]
    place gm_cell xgm_f $xg $yf
    place squarer xsquare_f $xs $yf
    place gm_cell xgm_s $xg $ys
    place squarer xsquare_s $xs $ys
    foreach net [array names ::gm_spine] {
        set gx($net) [expr {$xg + $::gm_spine($net)}]
    }
    foreach net [array names ::trunk] {
        set sx($net) [expr {$xs + $::trunk($net)}]
    }
    set gm_s_top [expr {$ys + $::gm_top}]
    set sq_s_top [expr {$ys + $::squarer_top}]

    # pd and pdb cross on metal 3 to the F squarer's trunks, meeting z and
    # zc only at right angles. The S squarer and the S transconductor take
    # them straight up.
    hwire 3 $x_pd $sx(pd) $y_pd
    stack $sx(pd) $y_pd 3 4
    hwire 3 $x_pdb $sx(pdb) $y_pdb
    stack $gx(pdb) $y_pdb 3 4
    stack $sx(pdb) $y_pdb 3 4
    vwire 4 $gx(pdb) $gm_f_top $ys
    foreach net {pd pdb} {
        vwire 4 $sx($net) $sq_f_top $ys
    }

    # supply rings, vss outside
    ring 0 0 $width $height $ring_w
    ring 3.0 3.0 [expr {$width - 3.0}] [expr {$height - 3.0}] $ring_w
    set vss_low  1.0
    set vdd_low  4.0
    set vss_high [expr {$height - 1.0}]
    set vdd_high [expr {$height - 4.0}]

    # channel between the two rows: tail currents, z, zc, termination
    # supply and vcm; z and vcm leave on its left
    set y_isq [expr {$c0}]
    set y_z   [expr {$c0 + 1.6}]
    set y_zc  [expr {$c0 + 3.2}]
    set y_tvss [expr {$c0 + 4.8}]
    set y_tvdd [expr {$c0 + 6.4}]
    set y_vcm  [expr {$c0 + 8.0}]
    vwire 4 $gx(isq) $gm_f_top $y_isq
    vwire 4 $sx(isq) $sq_f_top $y_isq
    hwire 3 $gx(isq) $sx(isq) $y_isq
    stack $gx(isq) $y_isq 3 4
    stack $sx(isq) $y_isq 3 4

    vwire 4 $gx(outp) $gm_f_top $y_z
    vwire 4 $gx(inp) $y_z $ys
    hwire 3 0.3 $gx(outp) $y_z
    set pin(z) [list 0.3 $y_z]
    stack $gx(outp) $y_z 3 4
    stack $gx(inp) $y_z 3 4

    vwire 4 $gx(outn) $gm_f_top $y_zc
    vwire 4 $tx(zc) $top $y_zc
    hwire 3 $tx(zc) $gx(outn) $y_zc
    stack $gx(outn) $y_zc 3 4
    stack $tx(zc) $y_zc 3 4

    vwire 4 $gx(inn) $y_vcm $ys
    hwire 3 0.3 $gx(inn) $y_vcm
    stack $gx(inn) $y_vcm 3 4
    set pin(vcm) [list 0.3 $y_vcm]

    vwire 4 $tx(vss) $top $y_tvss
    hwire 3 $vss_low $tx(vss) $y_tvss
    stack $tx(vss) $y_tvss 3 4
    stack $vss_low $y_tvss 1 3
    vwire 4 $tx(vdd) $top $y_tvdd
    hwire 3 $vdd_low $tx(vdd) $y_tvdd
    stack $tx(vdd) $y_tvdd 3 4
    stack $vdd_low $y_tvdd 1 3

    # channel above the S row
    set y_isq_s [expr {$sq_s_top + 1.5}]
    vwire 4 $gx(isq) $gm_s_top $y_isq_s
    vwire 4 $sx(isq) $sq_s_top $y_isq_s
    hwire 3 $gx(isq) $sx(isq) $y_isq_s
    stack $gx(isq) $y_isq_s 3 4
    stack $sx(isq) $y_isq_s 3 4

    # supplies down to the low ring (F row) and up to the high ring (S row)
    foreach x [list $gx(vss) $sx(vss)] {
        vwire 4 $x $vss_low $yf
        stack $x $vss_low 1 4
    }
    foreach x [list $gx(vdd) $sx(vdd)] {
        vwire 4 $x $vdd_low $yf
        stack $x $vdd_low 1 4
    }
    vwire 4 $gx(vss) $gm_s_top $vss_high
    vwire 4 $sx(vss) $sq_s_top $vss_high
    stack $gx(vss) $vss_high 1 4
    stack $sx(vss) $vss_high 1 4
    vwire 4 $gx(vdd) $gm_s_top $vdd_high
    vwire 4 $sx(vdd) $sq_s_top $vdd_high
    stack $gx(vdd) $vdd_high 1 4
    stack $sx(vdd) $vdd_high 1 4

    # transconductor shields run from ring to ring
    foreach shield $::gm_shields {
        set x [expr {$xg + $shield}]
        vwire 4 $x $vss_low $vss_high
        stack $x $vss_low 1 4
        stack $x $vss_high 1 4
    }

    # the other ports leave on metal 4 across the rings
    set low {}
    lappend low p $gx(inp) n $gx(inn) ibf $sx(ib) iaf $sx(ia)
    foreach {net x} $low {
        vwire 4 $x 0.2 $yf
        set pin($net) [list $x 0.3]
    }
    set high {}
    lappend high xp $gx(outp) xn $gx(outn)
    foreach {net x} $high {
        vwire 4 $x $gm_s_top [expr {$height - 0.2}]
        set pin($net) [list $x [expr {$height - 0.3}]]
    }
    foreach {net x} [list ibs $sx(ib) ias $sx(ia)] {
        vwire 4 $x $sq_s_top [expr {$height - 0.2}]
        set pin($net) [list $x [expr {$height - 0.3}]]
    }

    flush_cuts
    label_port vdd m2 [expr {$width / 2.0}] $vdd_low 1
    label_port vss m2 [expr {$width / 2.0}] $vss_low 2
    set k 3
    foreach net {p n z xp xn vcm ibf ibs iaf ias pd} {
        label_port $net [expr {$net in {z vcm pd} ? "m3" : "m4"}] {*}$pin($net) $k
        incr k
    }
}

if {[catch {
    squarer_cell
    write_cell squarer
    gm_cell_cell
    write_cell gm_cell
    vdta_cell
    write_cell vdta
} message]} {
    puts stderr "vdta.tcl: $message"
    exit 1
}
quit -noprompt
