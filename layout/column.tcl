# ----------------------------------------------------------------------
# column.tcl  device column, trunks and passives of the small blocks
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- trunks

# Vertical Metal4 trunks, one a net, between the resistors and the devices.
# Each trunk spans only its own stubs, and a port's trunk runs on to the top
# edge, so a core node at a port carries no more wire than it needs.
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

# A terminal at (x, y) on metal $from, carried to its trunk on metal 3.
# Stubs from the passives run right and those from the column run left, so
# two of them at one height short where their spans overlap; LVS shows it.
proc terminal {net x y from} {
    stack $x $y $from 3
    set tx $::trunk($net)
    hwire 3 $tx $x $y
    stack $tx $y 3 4
    reach $net $y
}

# ---------------------------------------------------------------- devices

# One device of the column, strip 0 at xcol and the active area centred on
# cy. Its tap row below carries the bulk (vss or vdd unless named), and the
# strips in ties join that row on metal 1. rails: {net dy strips} ...
proc unit {type name w l nf xcol cy gate rails ties {bulk ""}} {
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
    if {$bulk ne ""} {set supply $bulk}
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

    # Strips of a device of 1 um or less are lengthened on metal 2, to the
    # least area and to leave room for a rail below the centre.
    if {$w <= 1.0} {
        set d [expr {$w < 1.0 ? 0.4 : 0.8}]
        for {set i 0} {$i <= $nf} {incr i} {
            set x [strip_x $cx $l $nf $i]
            rect m2 [expr {$x - 0.1}] [expr {$cy - $d}] [expr {$x + 0.1}] [expr {$cy + $d}]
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

# Square MIM capacitor of side size centred on (cx, cy). The bottom plate
# reaches its trunk on a Metal5 tab, the top plate on a TopMetal1 arm that
# ends on a Metal5 island over its trunk.
proc mim {name cx cy top bottom size} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
    identify $name
    select clear
    set half [expr {$size / 2.0}]
    set edge [expr {$cx + $half + 0.6}]
    set offset [expr {min(9.0, $half - 1.5)}]

    set yb [expr {$cy - $offset}]
    set xb $::trunk($bottom)
    rect m5 [expr {$edge - 0.5}] [expr {$yb - 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
    stack $xb $yb 4 5
    reach $bottom $yb

    set ya [expr {$cy + $offset}]
    set xa $::trunk($top)
    rect m6 [expr {$cx + $half - 1.0}] [expr {$ya - 0.9}] [expr {$xa + 0.9}] [expr {$ya + 0.9}]
    rect m5 [expr {$xa - 0.5}] [expr {$ya - 0.5}] [expr {$xa + 0.5}] [expr {$ya + 0.5}]
    cut via5 [expr {$xa - 0.31}] [expr {$ya - 0.31}] [expr {$xa + 0.31}] [expr {$ya + 0.31}]
    stack $xa $ya 4 5
    reach $top $ya
}
