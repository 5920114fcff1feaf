# ----------------------------------------------------------------------
# vdta.tcl  Magic layout of the VDTA, squarer and transconductor
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vdta.tcl
# Lengths are in um. Devices come from the kit's generators; every wire,
# tap and well is drawn here.

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "vdta.tcl: PDK_ROOT is not set"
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

set loop_l     16
set loop_pitch 7.5
set pocket_half 41.8

# One half of a loop device, 5 or 4 fingers of 16 um, with its tap row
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
        set cy [expr {$ylow + 3.8}]
        set column 0
        foreach spec [list $left $right] {
            lassign $spec name nf d g s
            set xlow [expr {$x0 + $wall_side + $column * ($inner + 0.8)}]
            if {$isolated} {
                rect pwell $xlow $ylow [expr {$xlow + $inner}] [expr {$ylow + 6.7}]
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

proc squarer_cell {} {
    cellname create squarer
    load squarer
    set nets {vss vdd ia ib nb p q c3 xr c3r vk b1 isq}
    set top 113.0
    trunks $nets 0.8 0.0 $top
    set x0 12.0

    # substrate half of the loop, sources at vss
    set ytop [loop_block $x0 0.0 4.3 {
        {xm2a 5 ib ib vss}    {xm2ra 5 xr xr vss}
        {xm3a 5 c3 ib vss}    {xm3ra 5 c3r xr vss}
        {xmb2a 5 nb nb vss}   {xmb2b 5 nb nb vss}
        {xm3rb 4 c3r xr vss}  {xm3b 5 c3 ib vss}
        {xm2rb 4 xr xr vss}   {xm2b 5 ib ib vss}
    } 0]

    # isolated half, bulk at source
    set ytop [loop_block $x0 [expr {$ytop + 1.5}] 4.4 {
        {xm1a 5 p ia ib}      {xm1ra 5 q ia xr}
        {xmc3a 5 p ia c3}     {xmc3ra 5 q ia c3r}
        {xmb1a 5 ia ia nb}    {xmb1b 5 ia ia nb}
        {xmc3rb 4 q ia c3r}   {xmc3b 5 p ia c3}
        {xm1rb 4 q ia xr}     {xm1b 5 p ia ib}
    } 1]

    # sum mirror, interdigitated: drain strips alternate q and p
    set cy [expr {$ytop + 9.0}]
    set p_strips {}
    set q_strips {}
    for {set i 0} {$i <= 18} {incr i 2} {
        if {($i / 2) % 2 == 0} {lappend q_strips $i} else {lappend p_strips $i}
    }
    set l 7
    set cx [expr {$x0 + 2.0 + 9.5 * ($l + 0.38) + 0.15}]
    row_device sg13_hv_pmos xmpp 10 $l 19 $cx $cy p vdd [list p 2.0 $p_strips q 0.0 $q_strips] 3
    set cx [expr {[strip_x $cx $l 19 19] + 0.15 + 3.0 + 0.5 * ($l + 0.38) + 0.15}]
    row_device sg13_hv_pmos xmpb1 8 $l 1 $cx $cy b1 vdd {b1 1.0 {0}} 5

    # output cascode and its bias
    set cy [expr {$cy + 15.0}]
    set l 2
    set cx [expr {$x0 + 2.0 + 2 * ($l + 0.38) + 0.15}]
    row_device sg13_hv_pmos xmpk 10 $l 4 $cx $cy vk q {isq 2.0 {0 2 4}} 3
    set cx [expr {[strip_x $cx $l 4 4] + 0.15 + 3.7 + 1.5 * ($l + 0.38) + 0.15}]
    row_device sg13_hv_pmos xmpb2 10 $l 3 $cx $cy vk b1 {vk 1.0 {0 2}} 5
    set l 16
    set cx [expr {[strip_x $cx 2 3 3] + 0.15 + 3.5 + 0.5 * ($l + 0.38) + 0.15}]
    row_device sg13_hv_nmos xmnb 5.5 $l 1 $cx $cy nb vss {vk -0.5 {0}} 5

    flush_cuts
    set k 1
    foreach net {vdd vss ib ia isq} {
        label_port $net m4 $::trunk($net) [expr {$top - 0.5}] $k
        incr k
    }
}

# ---------------------------------------------------------------- output

proc write_cell {name} {
    load $name
    select top cell
    gds write $::gds_dir/$name.gds
}

if {[catch {
    squarer_cell
    write_cell squarer
} message]} {
    puts stderr "vdta.tcl: $message"
    exit 1
}
quit -noprompt
