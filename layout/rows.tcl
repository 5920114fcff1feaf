# ----------------------------------------------------------------------
# rows.tcl  device rows, channel buses and spines
# ----------------------------------------------------------------------

# Rows of single devices. A terminal drops on metal 4 to a metal 3 bus in
# the channel below its row (sources and drains by default) or above it
# (gates by default); net/up or net/down in a spec overrides that. Buses
# of one net in two channels are joined by a metal 4 spine at the right of
# the cell. A strip marked tie joins the row's tap. A gate marked
# net/spine, at the end of a row with nothing up to the spines, runs on
# metal 3 at its own height straight to the spine of its net.
set terminals {}
set track 1.2
set shield_buses 1

proc gate_tab {x cy w} {
    set h [expr {$w / 2.0}]
    rect m1 [expr {$x - 0.15}] [expr {$cy + $h + 0.115}] [expr {$x + 0.15}] [expr {$cy + $h + 0.94}]
    set y [expr {$cy + $h + 0.75}]
    stack $x $y 1 3
    return $y
}

# {net direction} of a spec token
proc term_dir {token default} {
    set parts [split $token /]
    if {[llength $parts] == 2} {return $parts}
    return [list $token $default]
}

# specs: {name nf gate {strip nets} ?w l?} ...; returns the right end of the row
proc device_row {type w l specs x0 cy} {
    set h [expr {$w / 2.0}]
    set kind [expr {$type eq "sg13_hv_pmos" ? "n" : "p"}]
    set yt [expr {$cy - $h - 0.7}]
    set xa $x0
    set first 1
    foreach spec $specs {
        lassign $spec name nf gate nets dw dl
        if {$dw eq ""} {set dw $w}
        if {$dl eq ""} {set dl $l}
        # a narrower device sits on the row's bottom edge, next to the tap
        set dh [expr {$dw / 2.0}]
        set dcy [expr {$cy - $h + $dh}]
        set pitch [expr {$dl + 0.38}]
        set cx [expr {$xa + 0.15 + $nf * $pitch / 2.0}]
        device $type $name $dw $dl $nf $cx $dcy
        set i 0
        foreach token $nets {
            lassign [term_dir $token down] net dir
            set x [strip_x $cx $dl $nf $i]
            if {$net eq "tie"} {
                rect m1 [expr {$x - 0.15}] [expr {$yt - 0.13}] [expr {$x + 0.15}] [expr {$cy - $h + 0.2}]
            } else {
                stack $x $dcy 2 3
                lappend ::terminals [list $net $x $dcy $dir]
            }
            incr i
        }
        set xs0 [strip_x $cx $dl $nf 0]
        set xs1 [strip_x $cx $dl $nf $nf]
        set yg [expr {$dcy + $dh + 0.22}]
        lassign [term_dir $gate up] gate dir
        if {$gate eq "tie"} {
            # dummy gate joined to the tap on the outer side
            if {$first} {set xo [expr {$xs0 - 0.65}]; set xe $xs0} else {set xo [expr {$xs1 + 0.65}]; set xe $xs1}
            rect m1 [expr {min($xo, $xe) - 0.15}] [expr {$yg - 0.105}] [expr {max($xo, $xe)}] [expr {$yg + 0.105}]
            rect m1 [expr {$xo - 0.15}] [expr {$yt - 0.13}] [expr {$xo + 0.15}] [expr {$yg + 0.105}]
        } elseif {$dir in {gapdown gapup}} {
            # short gates drop in the gap right of the device, clear of the strips
            set y [gate_tab [expr {$xs0 + $pitch / 2.0}] $dcy $dw]
            set xg [expr {$xs1 + 0.8}]
            hwire 3 [expr {$xs0 + $pitch / 2.0}] $xg $y
            lappend ::terminals [list $gate $xg $y [string range $dir 3 end]]
        } else {
            set y [gate_tab [expr {$xs0 + $pitch / 2.0}] $dcy $dw]
            lappend ::terminals [list $gate [expr {$xs0 + $pitch / 2.0}] $y $dir]
        }
        set xa [expr {$xs1 + 0.15 + 1.3}]
        set first 0
    }
    set xend [expr {$xa - 1.3}]
    set diff [expr {$kind eq "p" ? "hvpsd" : "hvnsd"}]
    set cont [expr {$kind eq "p" ? "hvpsc" : "hvnsc"}]
    rect $diff [expr {$x0 - 0.8}] [expr {$yt - 0.2}] [expr {$xend + 0.8}] [expr {$yt + 0.2}]
    cut $cont [expr {$x0 - 0.7}] [expr {$yt - 0.08}] [expr {$xend + 0.7}] [expr {$yt + 0.08}]
    rect m1 [expr {$x0 - 0.85}] [expr {$yt - 0.13}] [expr {$xend + 0.85}] [expr {$yt + 0.13}]
    if {$kind eq "n"} {
        rect nwell [expr {$x0 - 1.5}] [expr {$yt - 0.85}] [expr {$xend + 1.5}] [expr {$cy + $h + 0.8}]
    }
    return [list $xend $yt]
}

# A grounded line between every two signal lines keeps their coupling off
# the filter nodes, where it would raise Q. Blocks without filter nodes
# clear shield_buses.
proc shielded {nets} {
    if {!$::shield_buses} {return $nets}
    set out {}
    foreach net $nets {
        if {[llength $out]} {lappend out shield}
        lappend out $net
    }
    return $out
}

# Lays out channels and rows bottom to top. rows: {type w l specs supply
# ?shift?} ..., where shift moves a row right to keep its drops clear of
# the drops of the row it faces.
# Channel c lies below row c. In a channel the nets reached only from
# below come first and those reached only from above last, so drops from
# the two sides meet as little as possible. Returns the top y.
proc row_stack {rows x0 y0} {
    set ::taps {}
    set ::bus_shields {}
    set count [llength $rows]
    for {set c 0} {$c <= $count} {incr c} {
        set below($c) {}
        set above($c) {}
    }
    set r 0
    foreach row $rows {
        lassign $row type w l specs supply
        foreach spec $specs {
            lassign $spec name nf gate nets
            set tokens [list [term_dir $gate up]]
            foreach token $nets {lappend tokens [term_dir $token down]}
            foreach token $tokens {
                lassign $token net dir
                if {$net eq "tie" || $dir eq "spine"} continue
                if {$dir in {up gapup}} {
                    if {$net ni $below([expr {$r + 1}])} {lappend below([expr {$r + 1}]) $net}
                } elseif {$net ni $above($r)} {
                    lappend above($r) $net
                }
            }
        }
        incr r
    }
    set y $y0
    for {set c 0} {$c <= $count} {incr c} {
        set order {}
        foreach net $below($c) {if {$net ni $above($c)} {lappend order $net}}
        foreach net $below($c) {if {$net in $above($c)} {lappend order $net}}
        foreach net $above($c) {if {$net ni $below($c)} {lappend order $net}}
        set k 0
        foreach net [shielded $order] {
            set yb [expr {$y + 0.4 + $::track * $k}]
            if {$net eq "shield"} {lappend ::bus_shields [list $x0 $yb]} else {set ::bus($net,$c) $yb}
            incr k
        }
        if {$c == $count} {
            return [expr {$y + $::track * $k + 0.4}]
        }
        lassign [lindex $rows $c] type w l specs supply shift
        if {$shift eq ""} {set shift 0.0}
        set h [expr {$w / 2.0}]
        set ytap [expr {$y + $::track * $k + 0.6 + ($type eq "sg13_hv_pmos" ? 1.0 : 0.0)}]
        set cy [expr {$ytap + 0.9 + $h}]
        set before [llength $::terminals]
        set xrow [expr {$x0 + $shift}]
        lassign [device_row $type $w $l $specs $xrow $cy] xend yt
        lappend ::taps [list $supply $xrow $xend $yt]
        # tag this row's terminals with their channel
        set tagged [lrange $::terminals 0 [expr {$before - 1}]]
        foreach term [lrange $::terminals $before end] {
            set channel [expr {[lindex $term 3] eq "up" ? $c + 1 : $c}]
            lappend tagged [concat $term $channel]
        }
        set ::terminals $tagged
        set y [expr {$cy + $h + 1.2 + ($type eq "sg13_hv_pmos" ? 0.6 : 0.0)}]
    }
}

# Two drops of different nets must not come near each other.
proc check_drops {drops} {
    set n [llength $drops]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $drops $i] net1 x1 ya1 yb1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $drops $j] net2 x2 ya2 yb2
            if {$net1 eq $net2 || abs($x1 - $x2) >= 0.6} continue
            if {min($yb1, $yb2) + 0.45 > max($ya1, $ya2)} {
                error "drops of $net1 at $x1 and $net2 at $x2 meet"
            }
        }
    }
}

# Buses, terminal drops and spines; spines: {net ...} from left to right.
# Spines of the nets in ports run the full height, those in rising from
# their lowest bus to the top and those in falling from the bottom to their
# highest bus. The others span only their own buses, which keeps the inner
# nodes of a stage small.
proc route_rows {spines ports rising falling xspine ybottom ytop} {
    foreach key [array names ::bus] {
        lassign [split $key ,] net
        set yb $::bus($key)
        if {![info exists low($net)] || $yb < $low($net)} {set low($net) $yb}
        if {![info exists high($net)] || $yb > $high($net)} {set high($net) $yb}
    }
    array unset ::spine
    set k 0
    set ::shields {}
    set ybar [expr {$ybottom - 0.6}]
    foreach net [shielded $spines] {
        set x [expr {$xspine + $::track * $k}]
        if {$net eq "shield"} {
            lappend ::shields $x
            vwire 4 $x $ybar $ytop
            stack $x $ybar 3 4
        } elseif {$net in $ports} {
            set ::spine($net) $x
            vwire 4 $x $ybottom $ytop
        } elseif {$net in $rising} {
            set ::spine($net) $x
            vwire 4 $x $low($net) $ytop
        } elseif {$net in $falling} {
            set ::spine($net) $x
            vwire 4 $x $ybottom $high($net)
        } elseif {$low($net) < $high($net)} {
            set ::spine($net) $x
            vwire 4 $x $low($net) $high($net)
        } else {
            set ::spine($net) ""
        }
        incr k
    }
    if {[llength $::shields]} {
        hwire 3 $xspine [lindex $::shields end] $ybar
        vwire 4 $::spine(vss) $ybar $ybottom
        stack $::spine(vss) $ybar 3 4
    }
    foreach item $::bus_shields {
        lassign $item xa yb
        hwire 3 $xa $::spine(vss) $yb
        stack $::spine(vss) $yb 3 4
    }
    set drops {}
    foreach term $::terminals {
        lassign $term net x y dir c
        if {$dir eq "spine"} {
            hwire 3 $x $::spine($net) $y
            stack $::spine($net) $y 3 4
            continue
        }
        set yb $::bus($net,$c)
        lappend drops [list $net $x [expr {min($y, $yb)}] [expr {max($y, $yb)}]]
        vwire 4 $x $y $yb
        stack $x $y 3 4
        stack $x $yb 3 4
        if {![info exists left($net,$c)] || $x < $left($net,$c)} {set left($net,$c) $x}
        if {![info exists right($net,$c)] || $x > $right($net,$c)} {set right($net,$c) $x}
    }
    check_drops $drops
    foreach key [array names left] {
        lassign [split $key ,] net c
        set yb $::bus($net,$c)
        if {![info exists ::spine($net)] || $::spine($net) eq ""} {
            hwire 3 $left($key) $right($key) $yb
        } else {
            hwire 3 $left($key) $::spine($net) $yb
            stack $::spine($net) $yb 3 4
        }
    }
    foreach tap $::taps {
        lassign $tap net xa xb yt
        rect m1 [expr {$xb}] [expr {$yt - 0.13}] [expr {$::spine($net) + 0.19}] [expr {$yt + 0.13}]
        stack $::spine($net) $yt 1 4
    }
    set ::terminals {}
    array unset ::routed_bus
    array set ::routed_bus [array get ::bus]
    array unset ::routed_left
    array set ::routed_left [array get left]
    array unset ::routed_right
    array set ::routed_right [array get right]
    array unset ::bus
}
