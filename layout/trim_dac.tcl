# ----------------------------------------------------------------------
# trim_dac.tcl  Magic layout of the trim DAC
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]

set shield_buses 0
set track        0.8

# ---------------------------------------------------------------- unit arrays

# Output of each column: ABCDDCBA three times, so every output has six
# columns placed symmetrically about the centre line.
set column_output {}
for {set c 0} {$c < 24} {incr c} {
    lappend column_output [lindex {0 1 2 3 3 2 1 0} [expr {$c % 8}]]
}

# IB rows of the lower half, outer row first, as the group of each of an
# output's six columns from left to right (b base, 0 to 5 bits, x spare).
# Row 17 - r is row r reversed, so every group of every output has its
# centroid at the centre of the array; bit 0 is a single unit, placed in
# the row next to the centre, and its mirror cell is a spare.
set ib_half {
    {b b b b b b}
    {5 5 5 5 5 5}
    {b b b b b b}
    {4 4 4 4 4 4}
    {b b b b b b}
    {5 5 5 5 5 5}
    {b 4 b 1 4 b}
    {5 3 5 5 3 5}
    {3 2 0 x 2 3}
}
set ib_prefix {df1 ds1 df2 ds2}

proc edge_dummy {name} {
    return [list $name 1 tie {tie tie}]
}

# One array row: edge dummies and 24 cells, each cell {gate drain}. A
# dummy has every terminal on vdd, so LVS drops it as shorted.
proc array_row {tag cells} {
    set specs [list [edge_dummy ${tag}_dl]]
    set c 0
    foreach cell $cells {
        lassign $cell gate drain
        if {$drain eq "vdd"} {
            lappend specs [list ${tag}_$c 1 $gate {tie tie}]
        } else {
            lappend specs [list ${tag}_$c 1 $gate [list tie $drain]]
        }
        incr c
    }
    lappend specs [edge_dummy ${tag}_dr]
    return $specs
}

proc dummy_cells {} {
    return [lrepeat 24 {vdd vdd}]
}

# Spare cells take the buffer-bias units in turn, the rest stay dummies.
set buffer_left 15
set buffer_next 0
proc spare_cell {} {
    if {$::buffer_left == 0} {return {vdd vdd}}
    incr ::buffer_left -1
    set net dbuf[expr {$::buffer_next % 3 + 1}]
    incr ::buffer_next
    return [list gp $net]
}

proc ib_cells {groups mirrored} {
    if {$mirrored} {set groups [lreverse $groups]}
    set cells {}
    set seen {0 0 0 0}
    foreach output $::column_output {
        set k [lindex $seen $output]
        lset seen $output [expr {$k + 1}]
        set group [lindex $groups $k]
        if {$group eq "0" && $mirrored} {set group x}
        if {$group eq "x"} {
            lappend cells [spare_cell]
        } else {
            lappend cells [list gp [lindex $::ib_prefix $output]$group]
        }
    }
    return $cells
}

proc master_cells {} {
    set cells {}
    for {set c 0} {$c < 24} {incr c} {
        if {$c < 2 || $c > 21} {
            lappend cells [spare_cell]
        } else {
            lappend cells {gp_diode gp_diode}
        }
    }
    return $cells
}

proc ib_rows {} {
    set w 1
    set l 8
    set rows [list [list sg13_hv_pmos $w $l [array_row ibd0 [dummy_cells]] vdd]]
    set masters [list [master_cells] [master_cells]]
    set r 0
    foreach groups $::ib_half {
        lappend rows [list sg13_hv_pmos $w $l [array_row ib$r [ib_cells $groups 0]] vdd]
        incr r
    }
    foreach cells $masters {
        lappend rows [list sg13_hv_pmos $w $l [array_row ib$r $cells] vdd]
        incr r
    }
    foreach groups [lreverse $::ib_half] {
        lappend rows [list sg13_hv_pmos $w $l [array_row ib$r [ib_cells $groups 1]] vdd]
        incr r
    }
    lappend rows [list sg13_hv_pmos $w $l [array_row ibd1 [dummy_cells]] vdd]
    return $rows
}

# IA array: eight output rows of six units per output and the master row
# at the centre
proc ia_rows {} {
    set w 2
    set l 4
    set outputs {}
    foreach output $::column_output {lappend outputs [list ga ia[expr {$output + 1}]]}
    set master {}
    for {set c 0} {$c < 24} {incr c} {
        lappend master [expr {$c < 2 || $c > 21 ? {vdd vdd} : {ga_diode ga_diode}}]
    }
    set rows [list [list sg13_hv_pmos $w $l [array_row iad0 [dummy_cells]] vdd]]
    for {set r 0} {$r < 9} {incr r} {
        set cells [expr {$r == 4 ? $master : $outputs}]
        lappend rows [list sg13_hv_pmos $w $l [array_row ia$r $cells] vdd]
    }
    lappend rows [list sg13_hv_pmos $w $l [array_row iad1 [dummy_cells]] vdd]
    return $rows
}

# ---------------------------------------------------------------- cascodes

# strips of a cascode: drains on the even strips, sources on the odd ones
proc cascode {name nf gate drain source} {
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$i % 2 ? $source : $drain}]
    }
    return [list $name $nf $gate $strips]
}

proc cascode_rows {} {
    set rows {}
    foreach output {f1 s1 f2 s2} prefix $::ib_prefix {
        set specs [list [cascode xmc_${output}_b 42 nb ib_$output ${prefix}b]]
        foreach bit {0 1 2 3 4 5} {
            lappend specs [cascode xmc_${output}_$bit [expr {1 << $bit}] sw$bit ib_$output $prefix$bit]
        }
        lappend rows [list sg13_hv_pmos 2 1 $specs vdd]
    }
    set specs [list [cascode xmc_ref 40 nb nb gp_diode]]
    foreach k {1 2 3} {
        lappend specs [cascode xmc_buf$k 5 nb ibuf$k dbuf$k]
    }
    lappend rows [list sg13_hv_pmos 2 1 $specs vdd]
    return $rows
}

# ---------------------------------------------------------------- mirrors and logic

proc logic_rows {} {
    set mirror [list \
        {xmn_ref 4 iref {iref tie iref tie iref}} \
        {xmn_ib 8 gn {nb tie nb tie nb tie nb tie nb}} \
        {xmn_ia 4 gn {ga_diode tie ga_diode tie ga_diode}} \
        {xmn_off 1 pd {iref tie} 2 0.45} \
        {xmn_off_gn 1 pd {gn tie} 1 0.45} \
        {xmi_pdn 1 pd {pdb tie} 1 0.45} \
    ]
    set inverters_n {}
    set inverters_p [list \
        {xmi_pdp 1 pd {pdb tie}} \
        {xmp_off_gd 1 pdb {gp_diode tie}} \
        {xmp_off_gp 1 pdb {gp tie}} \
        {xmp_off_nb 1 pdb {nb tie}} \
        {xmp_off_ad 1 pdb {ga_diode tie}} \
        {xmp_off_ga 1 pdb {ga tie}} \
    ]
    foreach k {0 1 2 3 4 5} {
        lappend inverters_n [list xmi_n$k 1 code$k [list sw$k nb]]
        lappend inverters_p [list xmi_p$k 1 code$k [list sw$k tie]]
        lappend inverters_p [list xmp_off_s$k 1 pdb [list sw$k tie]]
    }
    return [list \
        [list sg13_hv_nmos 4 8 $mirror vss] \
        [list sg13_hv_nmos 1 0.45 $inverters_n vss] \
        [list sg13_hv_pmos 1 0.45 $inverters_p vdd] \
    ]
}

# ---------------------------------------------------------------- passives

proc passive {type name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# M5 stub from (x, y) to the spine of net
proc spine_stub {net x y} {
    set xs $::spine($net)
    hwire 5 $xs $x $y
    stack $xs $y 4 5
}

# Vertical rppd centred on (x, y) with its ends carried to their spines
proc resistor {name l x y top bottom} {
    passive rppd $name $x $y w 0.5 l $l bar 0 guard 0
    set t [expr {$l / 2.0 + 0.28}]
    foreach {net dy} [list $top $t $bottom [expr {-$t}]] {
        set yt [expr {$y + $dy}]
        stack $x $yt 2 5
        spine_stub $net $x $yt
    }
    return [expr {$y + $t + 0.4}]
}

# MIM of side a centred on (x, y). The top plate leaves on TopMetal1 to a
# TopVia1 well clear of the bottom plate, and both plates go on Metal5 to
# their spines.
proc mim {name a x y top bottom} {
    passive cap_cmim $name $x $y w $a l $a
    set half [expr {$a / 2.0}]
    set xv [expr {$x - $half - 4.0}]
    set yt [expr {$y - $half / 2.0}]
    rect m6 [expr {$xv - 1.0}] [expr {$yt - 1.0}] [expr {$x - $half + 2.0}] [expr {$yt + 1.0}]
    rect m5 [expr {$xv - 1.0}] [expr {$yt - 1.0}] [expr {$xv + 1.0}] [expr {$yt + 1.0}]
    cut via5 [expr {$xv - 0.5}] [expr {$yt - 0.5}] [expr {$xv + 0.5}] [expr {$yt + 0.5}]
    spine_stub $top $xv $yt
    set yb [expr {$y + $half / 2.0}]
    rect m5 [expr {$xv - 0.5}] [expr {$yb - 1.0}] [expr {$x - $half + 1.0}] [expr {$yb + 1.0}]
    spine_stub $bottom $xv $yb
    return [expr {$y + $half + 0.6}]
}

# ---------------------------------------------------------------- cell

set ports {vdd vss iref code0 code1 code2 code3 code4 code5 ib_f1 ib_s1 ib_f2 ib_s2
    ia1 ia2 ia3 ia4 ibuf1 ibuf2 ibuf3 pd}

proc trim_dac_cell {} {
    cellname create trim_dac
    load trim_dac
    set rows [concat [logic_rows] [ia_rows] [ib_rows] [cascode_rows]]
    set top [row_stack $rows 2.0 0.0]
    set xend 0
    foreach tap $::taps {set xend [expr {max($xend, [lindex $tap 2])}]}

    # every net a spine; the passives' nets run the full height too
    set inner {gn gp gp_diode ga ga_diode nb pdb sw0 sw1 sw2 sw3 sw4 sw5 dbuf1 dbuf2 dbuf3}
    foreach prefix $::ib_prefix {
        foreach group {b 0 1 2 3 4 5} {lappend inner $prefix$group}
    }
    set full [concat $::ports {gn gp gp_diode ga ga_diode}]
    set spines [concat [lrange $::ports 1 end] $inner vdd]
    route_rows $spines $full {} {} [expr {$xend + 2.0}] 0.0 $top

    # The unit sources take their vdd from the tap rows, so a drop along
    # the supply would set the units' currents apart. The vdd spine is
    # widened to 8 um, and a Metal2 strap joins the left ends of the PMOS
    # tap rows.
    set xspine_end [expr {$::spine(vdd) + 8.0}]
    rect m4 [expr {$::spine(vdd) - 0.15}] -0.19 $xspine_end [expr {$top + 0.19}]
    set ylow $top
    set yhigh 0.0
    foreach tap $::taps {
        lassign $tap net xa xb yt
        if {$net ne "vdd"} continue
        set x [expr {$xa - 0.55}]
        rect m2 [expr {$x - 0.15}] [expr {$yt - 0.13}] [expr {$x + 0.15}] [expr {$yt + 0.13}]
        cut via1 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
        set ylow [expr {min($ylow, $yt)}]
        set yhigh [expr {max($yhigh, $yt)}]
    }
    rect m2 [expr {$x - 0.15}] [expr {$ylow - 0.13}] [expr {$x + 0.15}] [expr {$yhigh + 0.13}]

    # passives right of the spines, clear of every other layer
    set xr [expr {$xspine_end + 4.0}]
    set y 6.0
    foreach {name l top_net bottom_net} {
        xr_gn 1.67 iref gn
        xr_gp 5.57 gp_diode gp
        xr_ga 9.46 ga_diode ga
    } {
        set y [resistor $name $l $xr [expr {$y + $l / 2.0 + 0.7}] $top_net $bottom_net]
        set y [expr {$y + 3.0}]
    }
    set xc [expr {$xspine_end + 10.0 + 15.0}]
    foreach {name a top_net bottom_net} {
        xc_gn_a 22.36 gn vss
        xc_gn_b 22.36 gn vss
        xc_gn_c 22.36 gn vss
        xc_gn_d 22.36 gn vss
        xc_gp   25.82 gp vdd
        xc_ga   25.82 ga vdd
    } {
        set y [expr {$y + 4.0 + $a / 2.0}]
        set y [mim $name $a $xc $y $top_net $bottom_net]
    }
    if {$y > $top} {error "passives reach $y above the rows at $top"}

    flush_cuts
    set k 1
    foreach net $::ports {
        label_port $net m4 $::spine($net) [expr {$top - 0.5}] $k
        incr k
    }
}

if {[catch {
    trim_dac_cell
    write_cell trim_dac
} message]} {
    puts stderr "trim_dac.tcl: $message"
    exit 1
}
quit -noprompt
