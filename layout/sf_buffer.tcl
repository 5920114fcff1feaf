# ----------------------------------------------------------------------
# sf_buffer.tcl  Magic layout of the three output buffers
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- trunks

# Vertical Metal4 trunks, one a net, between the resistors and the devices.
# Each trunk spans only its own stubs, and a port's trunk runs on to the top
# edge, so the core node at in carries no more wire than it needs.
proc trunks {names x0} {
    array unset ::trunk
    array unset ::span
    set k 0
    foreach net $names {
        set ::trunk($net) [expr {$x0 + 0.8 * $k}]
        incr k
    }
}

proc reach {net y} {
    if {![info exists ::span($net)]} {
        set ::span($net) [list $y $y]
    } else {
        lassign $::span($net) low high
        set ::span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }
}

proc draw_trunks {ports top} {
    foreach net [array names ::span] {
        lassign $::span($net) low high
        if {$net in $ports} {set high $top}
        vwire 4 $::trunk($net) $low $high
    }
}

# A terminal at (x, y) on metal $from, carried to its trunk on metal 3
proc terminal {net x y from} {
    stack $x $y $from 3
    set tx $::trunk($net)
    hwire 3 $tx $x $y
    stack $tx $y 3 4
    reach $net $y
}

# ---------------------------------------------------------------- devices

# One device of the column, strip 0 at xcol and the active area centred on
# cy. Its tap row below carries the bulk supply, and the strips in ties
# join that row on metal 1. rails: {net dy strips} ...
proc unit {type name w l nf xcol cy gate rails ties} {
    set cx [expr {$xcol + $nf / 2.0 * ($l + 0.38)}]
    set h [expr {$w / 2.0}]
    set xstack [expr {$xcol - 1.05}]
    set xleft [expr {$xstack - 0.19}]
    set x1 [strip_x $cx $l $nf $nf]
    device $type $name $w $l $nf $cx $cy

    # tap row
    set yt [expr {$cy - $h - 0.7}]
    if {$type eq "sg13_hv_pmos"} {
        set diff hvnsd; set cont hvnsc; set supply vdd
    } else {
        set diff hvpsd; set cont hvpsc; set supply vss
    }
    rect $diff [expr {$xcol - 0.15}] [expr {$yt - 0.2}] [expr {$x1 + 0.15}] [expr {$yt + 0.2}]
    rect m1 $xleft [expr {$yt - 0.13}] [expr {$x1 + 0.15}] [expr {$yt + 0.13}]
    cut $cont $xcol [expr {$yt - 0.08}] $x1 [expr {$yt + 0.08}]
    foreach i $ties {
        set x [strip_x $cx $l $nf $i]
        rect m1 [expr {$x - 0.15}] [expr {$yt - 0.13}] [expr {$x + 0.15}] [expr {$cy - $h + 0.2}]
    }
    terminal $supply $xstack $yt 1

    # gate strap
    set yg [expr {$cy + $h + 0.22}]
    rect m1 $xleft [expr {$yg - 0.105}] $xcol [expr {$yg + 0.105}]
    terminal $gate $xstack $yg 1

    # Strips of a device under 1 um are lengthened on metal 2 to its least
    # area, which leaves room for a rail below the centre.
    if {$w < 1.0} {
        for {set i 0} {$i <= $nf} {incr i} {
            set x [strip_x $cx $l $nf $i]
            rect m2 [expr {$x - 0.1}] [expr {$cy - 0.4}] [expr {$x + 0.1}] [expr {$cy + 0.4}]
        }
    }

    # drain and source rails on metal 3
    foreach {net dy strips} $rails {
        set y [expr {$cy + $dy}]
        set xr $xleft
        foreach i $strips {
            set x [strip_x $cx $l $nf $i]
            cut via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            set xr [expr {max($xr, $x)}]
        }
        rect m3 $xleft [expr {$y - 0.15}] [expr {$xr + 0.15}] [expr {$y + 0.15}]
        terminal $net $xstack $y 3
    }

    if {$type eq "sg13_hv_pmos"} {
        rect nwell [expr {$xcol - 0.8}] [expr {$yt - 0.85}] [expr {$x1 + 0.8}] [expr {$cy + $h + 0.8}]
    }
    return $x1
}

proc strips {first last} {
    set out {}
    for {set i $first} {$i <= $last} {incr i 2} {lappend out $i}
    return $out
}

# ---------------------------------------------------------------- passives

# Vertical poly resistor with its centre at (cx, cy). Returns the heights
# of its bottom and top contacts.
proc resistor {type name w l cx cy} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
    identify $name
    select clear
    set d [expr {$l / 2.0 + 0.24}]
    return [list [expr {$cy - $d}] [expr {$cy + $d}]]
}

# MIM capacitor centred on (cx, cy), 26 um square. The bottom plate reaches
# its trunk on a Metal5 tab, the top plate on a TopMetal1 arm that ends on
# a Metal5 island over its trunk.
proc mim {name cx cy top bottom} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 26 l 26 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
    identify $name
    select clear
    set edge [expr {$cx + 13.6}]

    set yb [expr {$cy - 9.0}]
    set xb $::trunk($bottom)
    rect m5 [expr {$edge - 0.5}] [expr {$yb - 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
    stack $xb $yb 4 5
    reach $bottom $yb

    set ya [expr {$cy + 9.0}]
    set xa $::trunk($top)
    rect m6 [expr {$cx + 12.0}] [expr {$ya - 0.9}] [expr {$xa + 0.9}] [expr {$ya + 0.9}]
    rect m5 [expr {$xa - 0.5}] [expr {$ya - 0.5}] [expr {$xa + 0.5}] [expr {$ya + 0.5}]
    cut via5 [expr {$xa - 0.31}] [expr {$ya - 0.31}] [expr {$xa + 0.31}] [expr {$ya + 0.31}]
    stack $xa $ya 4 5
    reach $top $ya
}

# ---------------------------------------------------------------- buffer

# One buffer: resistors and capacitors on the left, the trunks, then the
# device column, follower and cascode above the sink mirror.
proc buffer_cell {name fingers follower sink_rows} {
    cellname create $name
    load $name
    set nets {vdd vss pd ibias gate vcas pbias drain mid sref scopy ssink out in}
    set sink_w [expr {0.25 * $fingers}]
    set res_h [expr {154 + 1.2}]
    set height [expr {$res_h + 6.0}]

    # resistors, bottoms on one vss bar
    set xr_sink [expr {1.5 + $sink_w / 2.0}]
    set xr_copy [expr {$xr_sink + $sink_w / 2.0 + 3.0}]
    set xr_ref  [expr {$xr_copy + 3.0}]
    set xr_gate [expr {$xr_ref + 3.0}]
    set xtrunk [expr {max($xr_gate + 3.0, 29.0)}]
    set xcol [expr {$xtrunk + 0.8 * [llength $nets] + 2.0}]
    trunks $nets $xtrunk
    set cy [expr {$height / 2.0}]
    set top {}
    foreach {net x} [list ssink $xr_sink scopy $xr_copy sref $xr_ref] {
        set w [expr {$net eq "ssink" ? $sink_w : 0.5}]
        lassign [resistor rppd xr_$net $w 154 $x $cy] yb yt
        lappend top $net $x $yt
    }
    hwire 2 $xr_sink $::trunk(vss) $yb
    stack $::trunk(vss) $yb 2 4
    reach vss $yb
    set k 1
    foreach {net x yt} $top {
        set y [expr {$yt + 0.8 * $k}]
        vwire 2 $x $yt $y
        terminal $net $x $y 2
        incr k
    }
    lassign [resistor rhigh xr_gate 0.5 12.9 $xr_gate [expr {$cy + 20.0}]] yb yt
    terminal ibias $xr_gate $yt 2
    terminal gate $xr_gate $yb 2

    # gate and cascode filters over the resistors
    mim xc_gate 15.0 [expr {$cy - 40.0}] gate vss
    mim xc_cas  15.0 [expr {$cy + 45.0}] vcas vss

    # device column, bottom to top
    set y 4.5
    set xright $xcol
    set rows {}
    lappend rows [list sg13_hv_nmos xm_pdout  0.5 4    1 pd    {out -0.2 {0}} {1}]
    lappend rows [list sg13_hv_nmos xm_pdgate 2   0.45 1 pd    {gate 0.0 {0}} {1}]
    lappend rows [list sg13_hv_nmos xm_level  1   12   1 mid   {mid 0.0 {0}} {1}]
    lappend rows [list sg13_hv_nmos xm_stack  4   0.45 1 vcas  {vcas 0.8 {0} mid -0.8 {1}} {}]
    lappend rows [list sg13_hv_nmos xm_copy   2.5 1    2 gate  {pbias 0.6 {0 2} scopy -0.6 {1}} {}]
    lappend rows [list sg13_hv_nmos xm_ref    2.5 1    2 ibias {ibias 0.6 {0 2} sref -0.6 {1}} {}]
    set per_row [expr {$fingers / $sink_rows}]
    for {set r 0} {$r < $sink_rows} {incr r} {
        lappend rows [list sg13_hv_nmos xm_sink_$r 2.5 1 $per_row gate \
            [list out 0.6 [strips 0 $per_row] ssink -0.6 [strips 1 $per_row]] {}]
    }
    lappend rows [list sg13_hv_nmos xm_pdin 0.5 0.45 1 pd {in -0.2 {0}} {1}]
    lappend rows [list sg13_hv_nmos xm_sf  10 0.45 $follower in \
        [list drain 1.5 [strips 0 $follower] out -1.5 [strips 1 $follower]] {}]
    lappend rows [list sg13_hv_nmos xm_cas 10 0.45 $follower vcas \
        [list vdd 1.5 [strips 0 $follower] drain -1.5 [strips 1 $follower]] {}]
    lappend rows [list sg13_hv_pmos xm_pdio  5 2 4 pbias {pbias 0.0 {0 2 4}} {1 3}]
    lappend rows [list sg13_hv_pmos xm_pcopy 5 2 4 pbias {vcas 0.0 {0 2 4}} {1 3}]
    set previous nmos
    foreach row $rows {
        lassign $row type device w l nf gate rails ties
        set h [expr {$w / 2.0}]
        if {$type eq "sg13_hv_pmos" && $previous ne "pmos"} {set y [expr {$y + 2.5}]}
        set cy [expr {$y + 1.5 + $h}]
        set x1 [unit $type $device $w $l $nf $xcol $cy $gate $rails $ties]
        set xright [expr {max($xright, $x1)}]
        set y [expr {$cy + $h + 1.5 + ($type eq "sg13_hv_pmos" ? 1.0 : 0.0)}]
        set previous [expr {$type eq "sg13_hv_pmos" ? "pmos" : "nmos"}]
    }
    if {$y > $height} {error "$name: the device column is $y um high"}
    set ::cell_size($name) [list [expr {$xright + 2.0}] $height]

    set ports {vdd vss in out ibias pd}
    draw_trunks $ports $height
    flush_cuts
    set k 1
    foreach net $ports {
        label_port $net m4 $::trunk($net) [expr {$height - 0.5}] $k
        incr k
    }
}

if {[catch {
    buffer_cell sf_buffer_lp 32 16 2
    write_cell sf_buffer_lp
    buffer_cell sf_buffer_bp 88 16 4
    write_cell sf_buffer_bp
    buffer_cell sf_buffer_hp 32 8 2
    write_cell sf_buffer_hp
    foreach name [array names cell_size] {
        puts "sf_buffer.tcl: $name is [format {%.1f x %.1f} {*}$cell_size($name)] um"
    }
} message]} {
    puts stderr "sf_buffer.tcl: $message"
    exit 1
}
quit -noprompt
