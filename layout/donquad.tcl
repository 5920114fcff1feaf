# ----------------------------------------------------------------------
# donquad.tcl  Magic layout of the Donquad top level
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

# The blocks are read from their own GDS, drawn before by their scripts,
# and kept as they are.
gds readonly true
foreach block {vdta trim_dac cap_pair range_hold sf_buffer_lp sf_buffer_bp sf_buffer_hp} {
    if {![file exists $gds_dir/$block.gds]} {
        puts stderr "donquad.tcl: no $gds_dir/$block.gds; draw the blocks first"
        exit 1
    }
    gds read $gds_dir/$block.gds
}

# ---------------------------------------------------------------- blocks

proc bounds {cell} {
    load $cell
    select top cell
    set b [box values]
    select clear
    return $b
}

# label position inside a block, in the block's own coordinates
proc label_at {cell name} {
    load $cell
    box values 0 0 0 0
    if {[catch {findlabel $name}]} {error "$cell has no label $name"}
    lassign [box values] x y
    return [list $x $y]
}

# Places a block with the lower left corner of its bounding box at (x, y),
# mirrored left to right when flip is set, and keeps the transform for
# pin_at.
proc put {cell name x y {flip 0}} {
    lassign [bounds $cell] bx0 by0 bx1 by1
    load donquad
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child [format %.3fum $bx1] [format %.3fum $by0] parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell child [format %.3fum $bx0] [format %.3fum $by0] parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $name
    select clear
    set ::placed($name) [list $cell $x $y $flip $bx0 $by0 $bx1 $by1]
    return [list $x $y [expr {$x + $bx1 - $bx0}] [expr {$y + $by1 - $by0}]]
}

proc pin_at {name label} {
    lassign $::placed($name) cell x y flip bx0 by0 bx1 by1
    lassign [label_at $cell $label] lx ly
    load donquad
    if {$flip} {set px [expr {$x + $bx1 - $lx}]} else {set px [expr {$x + $lx - $bx0}]}
    return [list $px [expr {$y + $ly - $by0}]]
}


# ---------------------------------------------------------------- wiring

# Every vertical wire on metal 4 is kept here, so that two of different
# nets that come near each other stop the script.
set verticals {}

proc vertical {net x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    foreach item $::verticals {
        lassign $item other xo ya yb
        if {$other eq $net || abs($xo - $x) >= 0.7} continue
        if {min($y2, $yb) + 0.5 > max($y1, $ya)} {
            error "metal 4 of $net at $x meets $other at $xo"
        }
    }
    lappend ::verticals [list $net $x $y1 $y2]
    vwire 4 $x $y1 $y2
}

# A net's stops on its track: each is {x y}, a metal 4 end at (x, y) that a
# vertical joins to the track at its height.
proc track {net y stops} {
    set xs {}
    foreach stop $stops {
        lassign $stop x yp
        vertical $net $x $yp $y
        stack $x $y 3 4
        lappend xs $x
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    hwire 3 $x0 $x1 $y
    # a net label on the track, clear of its vias, or on its only via
    set middle [expr {($x0 + $x1) / 2.0}]
    set at $x0
    foreach x [list $middle [expr {$middle + 0.6}] [expr {$middle - 0.6}]] {
        set clear [expr {$x > $x0 && $x < $x1}]
        foreach stop_x $xs {if {abs($stop_x - $x) < 0.4} {set clear 0}}
        if {$clear} {
            set at $x
            break
        }
    }
    set at [format %.3f $at]
    box values ${at}um ${y}um ${at}um ${y}um
    label $net c m3
}

# metal 3 stub from a side pin to the vertical at x
proc side {x_pin y x} {
    hwire 3 $x_pin $x $y
    stack $x $y 3 4
}

# ---------------------------------------------------------------- load of VDTA1's x+

# the diode pair near 1.65 V that takes VDTA1's unused x+ current, with
# its power-down switch at the vdd end, like the VDTA's own termination
proc x1p_load_cell {} {
    cellname create x1p_load
    load x1p_load
    set rows [list \
        [list sg13_hv_nmos 2 4 {{xdummy_n 1 x1p {x1p tie}}} vss] \
        [list sg13_hv_pmos 6 4 {{xdummy_p 1 x1p {x1p dummy/up}}} vdd] \
        [list sg13_hv_pmos 2 0.45 {{xdummy_pd 1 pd {dummy tie}}} vdd] \
    ]
    set top [row_stack $rows 1.0 0.0]
    route_rows {vss vdd x1p pd} {vss vdd x1p pd} {} {} 10.0 0.0 $top
    flush_cuts
    set k 1
    foreach net {vss vdd x1p pd} {
        label_port $net m4 $::spine($net) [expr {$top - 0.3}] $k
        incr k
    }
}

# ---------------------------------------------------------------- Q-centring capacitor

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

# ---------------------------------------------------------------- top level

set margin 14.0
set pitch  1.2

proc donquad_cell {} {
    x1p_load_cell
    cellname create donquad
    load donquad
    set m $::margin

    # filter row: the VDTAs mirrored about the gap above the DAC
    lassign [bounds vdta] a b c d
    set vdta_w [expr {$c - $a}]
    set vdta_h [expr {$d - $b}]
    set gap 24.0
    set xl [expr {$m + $vdta_w}]
    set xr [expr {$xl + $gap}]
    set centre [expr {$xl + $gap / 2.0}]

    # bottom row: the DAC on the base line, the smaller blocks hung from its
    # top edge, so that their ports reach channel 1 on short wires
    lassign [bounds trim_dac] a b c d
    set dac_w [expr {$c - $a}]
    set dac_x [expr {$centre - $dac_w / 2.0}]
    set row1 {}
    lappend row1 [put trim_dac xdac $dac_x $m]
    set row1_top [lindex [lindex $row1 0] 3]
    set x [expr {$m + 4.0}]
    foreach {cell name space} {cap_pair xbanks 6.0 range_hold xhold 4.0} {
        lassign [bounds $cell] a b c d
        lappend row1 [put $cell $name $x [expr {$row1_top - ($d - $b)}]]
        set x [expr {[lindex [lindex $row1 end] 2] + $space}]
    }
    set x [expr {[lindex [lindex $row1 0] 2] + 4.0}]
    foreach {cell name} {sf_buffer_lp xbuf_lp sf_buffer_bp xbuf_bp sf_buffer_hp xbuf_hp x1p_load xload} {
        lassign [bounds $cell] a b c d
        lappend row1 [put $cell $name $x [expr {$row1_top - ($d - $b)}]]
        set x [expr {[lindex [lindex $row1 end] 2] + 4.0}]
    }
    set right [expr {$xr + $vdta_w}]
    foreach item $row1 {
        lassign $item a b c d
        set row1_top [expr {max($row1_top, $d)}]
        set right [expr {max($right, $c)}]
    }

    # channel 1 above the bottom row, then the filter row
    set nets [channel_nets]
    set y_c1 [expr {$row1_top + 2.0}]
    set y2 [expr {$y_c1 + [llength $nets] * $::pitch + 2.0}]
    put vdta xvdta1 $m $y2 1
    put vdta xvdta2 $xr $y2 0
    set row2_top [expr {$y2 + $vdta_h}]
    set width [expr {$right + $m}]
    puts "channel 1 [llength $nets] tracks, row 2 at $y2, width $width"

    # gap between the VDTAs, one vertical a net, VDTA1's nets on its side
    # and grounded lines between the filter nodes and the rest
    set k 0
    set gap_shields {}
    foreach net {hp_core shield ib_s1 ia2 x1p pd shield lp_core shield vcm ib_s2 ia4 shield bp_core} {
        set x [expr {$xl + 2.0 + 1.5 * $k}]
        if {$net eq "shield"} {lappend gap_shields $x} else {set gx($net) $x}
        incr k
    }

    # stops of each net in channel 1
    array set stops {}
    foreach {name labels} {
        xdac     {vdd iref code0 code1 code2 code3 code4 code5 ib_f1 ib_s1 ib_f2 ib_s2 ia1 ia2 ia3 ia4 ibuf1 ibuf2 ibuf3 pd vss}
        xhold    {vdd vss vcm bp/bp_core lp/lp_core pd released}
        xbuf_lp  {vdd vss in/lp_core out/lp ibias/ibuf1 pd}
        xbuf_bp  {vdd vss in/bp_core out/bp ibias/ibuf2 pd}
        xbuf_hp  {vdd vss in/hp_core out/hp ibias/ibuf3 pd}
        xload    {vdd vss x1p pd}
        xvdta1   {p/in n/lp_core ibf/ib_f1 iaf/ia1}
        xvdta2   {p/hp_core n/vcm ibf/ib_f2 iaf/ia3}
    } {
        foreach item $labels {
            lassign [split $item /] label net
            if {$net eq ""} {set net $label}
            lappend stops($net) [pin_at $name $label]
        }
    }
    foreach net {hp_core bp_core lp_core vcm pd ib_s1 ia2 ib_s2 ia4 x1p} {
        lappend stops($net) [list $gx($net) $y2]
    }

    # the banks' ports on their sides
    lassign [pin_at xbanks top1] px py
    hwire 4 $px [expr {$px - 2.5}] $py
    lappend stops(bp_core) [list [expr {$px - 2.5}] $py]
    lassign [pin_at xbanks top2] px py
    hwire 4 $px [expr {$px + 2.5}] $py
    lappend stops(lp_core) [list [expr {$px + 2.5}] $py]
    set k 0
    foreach net {range released} {
        lassign [pin_at xbanks $net] px py
        set x [expr {$px - 4.0 - 1.5 * $k}]
        side $px $py $x
        lappend stops($net) [list $x $py]
        incr k
    }

    # Q-centring capacitor under the banks, its top plate on the line of
    # lp_core beside them and its bottom plate down to the vss ring
    lassign [lindex $stops(lp_core) end] xs ys
    set size 29.17
    set ym [expr {[lindex [lindex $row1 1] 1] - $size / 2.0 - 8.0}]
    mim xcap_q $size $xs $ym
    set y_tab [expr {$ym + $size / 2.0 + 3.0}]
    tm1_v $xs $ym $y_tab
    top_via $xs $y_tab
    stack $xs $y_tab 4 5
    lappend stops(lp_core) [list $xs $y_tab]
    set x_tab [expr {$xs - 6.0}]
    rect m5 [expr {$x_tab - 0.5}] 2.0 [expr {$x_tab + 0.5}] $ym
    stack $x_tab 2.0 2 5

    # tracks, with the pins and rings at the edges
    set ring_vss 2.0
    set ring_vdd 7.0
    set k 0
    foreach net $nets {
        set y [expr {$y_c1 + 0.6 + $::pitch * $k}]
        incr k
        if {$net eq "shield"} {
            hwire 3 $ring_vss [expr {$width - $ring_vss}] $y
            stack $ring_vss $y 2 3
            stack [expr {$width - $ring_vss}] $y 2 3
            continue
        }
        track $net $y $stops($net)
        if {$net in {in vcm iref code0 code1 code2 code3 code4 code5 range pd}} {
            set xs {}
            foreach stop $stops($net) {lappend xs [lindex $stop 0]}
            hwire 3 0.2 [tcl::mathfunc::min {*}$xs] $y
            set ::pin($net) [list 0.3 $y m3]
        } elseif {$net in {lp bp hp}} {
            set xs {}
            foreach stop $stops($net) {lappend xs [lindex $stop 0]}
            hwire 3 [tcl::mathfunc::max {*}$xs] [expr {$width - 0.2}] $y
            set ::pin($net) [list [expr {$width - 0.3}] $y m3]
        } elseif {$net eq "vdd" || $net eq "vss"} {
            set xr [expr {$net eq "vdd" ? $ring_vdd : $ring_vss}]
            hwire 3 $xr [expr {$width - $xr}] $y
            stack $xr $y 2 3
            stack [expr {$width - $xr}] $y 2 3
        }
        set ::track1($net) $y
    }

    # the VDTAs' side ports into the gap
    foreach {name x_edge} [list xvdta1 [expr {$xl - 0.3}] xvdta2 [expr {$xr + 0.3}]] {
        foreach {label net} [list z [expr {$name eq "xvdta1" ? "hp_core" : "bp_core"}] vcm vcm pd pd] {
            lassign [pin_at $name $label] px py
            side $px $py $gx($net)
            set stub($net) $py
        }
    }
    foreach net {bp_core vcm pd} {
        vertical $net $gx($net) $y2 $stub($net)
    }

    # channel 2 above the filter row
    set y_c2 [expr {$row2_top + 2.0}]
    set nets2 {ib_s1 ia2 x1p shield hp_core shield lp_core shield ib_s2 ia4}
    array unset stops
    foreach {name labels} {
        xvdta1 {xp/x1p xn/hp_core ibs/ib_s1 ias/ia2}
        xvdta2 {xp/lp_core xn/hp_core ibs/ib_s2 ias/ia4}
    } {
        foreach item $labels {
            lassign [split $item /] label net
            lappend stops($net) [pin_at $name $label]
        }
    }
    foreach net {hp_core lp_core ib_s1 ia2 ib_s2 ia4 x1p} {
        lappend stops($net) [list $gx($net) $y2]
    }
    set k 0
    foreach net $nets2 {
        set y [expr {$y_c2 + 0.6 + $::pitch * $k}]
        incr k
        if {$net eq "shield"} {
            hwire 3 $ring_vss [expr {$width - $ring_vss}] $y
            stack $ring_vss $y 2 3
            stack [expr {$width - $ring_vss}] $y 2 3
            if {![info exists y_shield2]} {set y_shield2 $y}
            continue
        }
        track $net $y $stops($net)
    }
    foreach x $gap_shields {
        vertical vss $x $::track1(vss) $y_shield2
        stack $x $::track1(vss) 3 4
        stack $x $y_shield2 3 4
    }
    set height [expr {$y_c2 + [llength $nets2] * $::pitch + 2.0 + $m}]

    # supply rings, vss outside
    ring 0 0 $width $height 4.0
    ring 5.0 5.0 [expr {$width - 5.0}] [expr {$height - 5.0}] 4.0

    # the VDTAs' own rings joined to the supply rings on metal 3
    foreach {x_vss x_vdd x_ring_vss x_ring_vdd} [list \
        [expr {$m + 1.0}] [expr {$m + 4.0}] $ring_vss $ring_vdd \
        [expr {$width - $m - 1.0}] [expr {$width - $m - 4.0}] [expr {$width - $ring_vss}] [expr {$width - $ring_vdd}]] {
        foreach dy {20 100 180 260 340} {
            set y [expr {$y2 + $dy}]
            hwire 3 $x_ring_vss $x_vss $y
            stack $x_ring_vss $y 2 3
            stack $x_vss $y 2 3
            set y [expr {$y + 8.0}]
            hwire 3 $x_ring_vdd $x_vdd $y
            stack $x_ring_vdd $y 2 3
            stack $x_vdd $y 2 3
        }
    }

    # the banks' supplies
    lassign [pin_at xbanks vdd] px py
    hwire 2 $ring_vdd $px $py
    lassign [pin_at xbanks vss] px py
    stack $px $py 2 3
    vwire 3 $px $ring_vss $py
    stack $px $ring_vss 2 3

    # ports in the subcircuit's order
    set x [expr {$width / 2.0 + 10.0}]
    vwire 3 $x 0.2 $ring_vdd
    stack $x $ring_vdd 2 3
    set ::pin(vdd) [list $x 0.3 m3]
    set ::pin(vss) [list [expr {$width / 2.0}] 0.5 m2]
    set k 1
    foreach net {vdd vss iref vcm in lp bp hp code0 code1 code2 code3 code4 code5 range pd} {
        lassign $::pin($net) x y layer
        label_port $net $layer $x $y $k
        incr k
    }
    puts "donquad: $width x $height um"
}

# nets of channel 1, lowest track first
proc channel_nets {} {
    return {
        vdd iref code0 code1 code2 code3 code4 code5 range released ibuf1 ibuf2 ibuf3
        vss lp shield bp shield hp shield
        ib_f1 ia1 ib_f2 ia3 ib_s1 ia2 ib_s2 ia4 pd x1p
        shield in shield hp_core shield lp_core shield bp_core shield vcm
    }
}

if {[catch {
    donquad_cell
    flush_cuts
    write_cell donquad
    file mkdir build/lef
    lef write build/lef/donquad.lef -hide
} message]} {
    puts stderr "donquad.tcl: $message"
    exit 1
}
quit -noprompt
