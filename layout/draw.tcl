# ----------------------------------------------------------------------
# draw.tcl  drawing primitives shared by the layout scripts
# ----------------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "layout: PDK_ROOT is not set"
    exit 1
}
set gds_dir build/gds
file mkdir $gds_dir
units microns
snap internal

# ---------------------------------------------------------------- drawing

# Cuts are painted after the metal of a cell, because metal painted over
# a contact in Magic can take its residue away.
set cuts {}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

proc flush_cuts {} {
    foreach item $::cuts {rect {*}$item}
    set ::cuts {}
}

# via stack at one point, from metal $from up to metal $to
proc stack {x y from to} {
    for {set k $from} {$k <= $to} {incr k} {
        rect m$k [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    for {set k $from} {$k < $to} {incr k} {
        cut via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# horizontal wire of width 0.3 on metal $m
proc hwire {m x1 x2 y} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect m$m [expr {$x1 - 0.19}] [expr {$y - 0.15}] [expr {$x2 + 0.19}] [expr {$y + 0.15}]
}

proc vwire {m x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect m$m [expr {$x - 0.15}] [expr {$y1 - 0.19}] [expr {$x + 0.15}] [expr {$y2 + 0.19}]
}

proc label_port {name layer x y index} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- devices

# Places a generator device with its active area centred on (cx, cy).
# The generator centres its bounding box, which the single top gate
# contact moves 95 nm above the channel.
proc device {type name w l nf cx cy} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc 1 botc 0 \
        full_metal 1 conn_gates 1 gate_ring 0 viagate 0 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [format %.3fum $cx] [format %.3fum [expr {$cy + 0.095}]]
    identify $name
    select clear
}

proc strip_x {cx l nf i} {
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# ---------------------------------------------------------------- cells

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# supply ring on metal 1 and metal 2, joined by via1 along its middle
proc ring {x0 y0 x1 y1 width} {
    foreach m {m1 m2} {
        rect $m $x0 $y0 $x1 [expr {$y0 + $width}]
        rect $m $x0 [expr {$y1 - $width}] $x1 $y1
        rect $m $x0 $y0 [expr {$x0 + $width}] $y1
        rect $m [expr {$x1 - $width}] $y0 $x1 $y1
    }
    set a [expr {$width / 2.0 - 0.4}]
    set b [expr {$width / 2.0 + 0.4}]
    cut via1 [expr {$x0 + 1.0}] [expr {$y0 + $a}] [expr {$x1 - 1.0}] [expr {$y0 + $b}]
    cut via1 [expr {$x0 + 1.0}] [expr {$y1 - $b}] [expr {$x1 - 1.0}] [expr {$y1 - $a}]
    cut via1 [expr {$x0 + $a}] [expr {$y0 + 1.0}] [expr {$x0 + $b}] [expr {$y1 - 1.0}]
    cut via1 [expr {$x1 - $b}] [expr {$y0 + 1.0}] [expr {$x1 - $a}] [expr {$y1 - 1.0}]
}

# ---------------------------------------------------------------- output

proc write_cell {name} {
    load $name
    select top cell
    gds write $::gds_dir/$name.gds
}
