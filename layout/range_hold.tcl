# ----------------------------------------------------------------------
# range_hold.tcl  Magic layout of the bottom-plate range hold
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] column.tcl]

# ---------------------------------------------------------------- tails

# Each 400 um tail is four 100 um rhigh segments in series, joined on
# metal 2 at alternate ends, so both of its ends come out at the top.
proc tail {x0 y net} {
    set pitch 2.5
    set ends {}
    set xs {}
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$x0 + $pitch * $k}]
        lappend ends [resistor rhigh xr_${net}_$k 0.5 100 $x $y]
        lappend xs $x
    }
    foreach {a b side} {0 1 0 1 2 1 2 3 0} {
        hwire 2 [lindex $xs $a] [lindex $xs $b] [lindex $ends $a $side]
    }
    return [list [lindex $xs 0] [lindex $ends 0 1] [lindex $xs 3] [lindex $ends 3 1]]
}

# ---------------------------------------------------------------- block

proc range_hold_cell {} {
    cellname create range_hold
    load range_hold
    set nets {vdd vss pd top tail_bp tail_lp on kill kill_b low_bp low_lp hold settled released bp lp vcm}
    set ports {vdd vss vcm bp lp pd released}

    # tails, one chain for each comparator
    set xtrunk 23.0
    set xcol [expr {$xtrunk + 0.8 * [llength $nets] + 2.0}]
    trunks $nets $xtrunk
    set yr 55.0
    lassign [tail 1.5 $yr bp] x_top_bp y_top_bp x_bp y_bp
    lassign [tail 11.5 $yr lp] x_top_lp y_top_lp x_lp y_lp
    set k 1
    foreach {net x y} [list top $x_top_bp $y_top_bp tail_bp $x_bp $y_bp top $x_top_lp $y_top_lp tail_lp $x_lp $y_lp] {
        set ystub [expr {$y + 0.8 * $k}]
        vwire 2 $x $y $ystub
        terminal $net $x $ystub 2
        incr k
    }

    # integrator and start-up capacitors above the tails
    mim xc_settled  10.0 122.0 settled vss 16
    mim xc_hold     10.0 139.0 hold vdd 7
    mim xc_released 10.0 151.0 released vss 7

    # device column, bottom to top: latch and kill inverters, mirrors,
    # vdd-side devices, then the two comparators, each in its tail's well
    set rows {}
    foreach {device gate net} {xm_off_bp kill tail_bp xm_off_lp kill tail_lp} {
        lappend rows [list sg13_hv_nmos $device 1 0.45 1 $gate [list $net 0.0 {0}] {1} ""]
    }
    lappend rows [list sg13_hv_nmos xm_kb_n   1 4    1 released {kill_b 0.0 {0}}   {1} ""]
    lappend rows [list sg13_hv_nmos xm_kill_n 1 0.45 1 kill_b   {kill 0.0 {0}}     {1} ""]
    lappend rows [list sg13_hv_nmos xm_pd_out 1 0.45 1 pd       {settled 0.0 {0}}  {1} ""]
    lappend rows [list sg13_hv_nmos xm_set    2 0.45 1 settled  {hold 0.0 {0}}     {1} ""]
    lappend rows [list sg13_hv_nmos xm_keep_n 1 8    1 released {hold 0.0 {0}}     {1} ""]
    lappend rows [list sg13_hv_nmos xm_out_n  2 0.45 1 hold     {released 0.0 {0}} {1} ""]
    lappend rows [list sg13_hv_nmos xm_arm    2 0.45 1 pd       {released 0.0 {0}} {1} ""]
    lappend rows [list sg13_hv_nmos xm_dio_bp 4 8    1 low_bp   {low_bp 0.0 {0}}   {1} ""]
    lappend rows [list sg13_hv_nmos xm_mir_bp 4 8    1 low_bp   {settled 0.0 {0}}  {1} ""]
    lappend rows [list sg13_hv_nmos xm_mir_lp 4 8    1 low_lp   {settled 0.0 {0}}  {1} ""]
    lappend rows [list sg13_hv_nmos xm_dio_lp 4 8    1 low_lp   {low_lp 0.0 {0}}   {1} ""]
    lappend rows [list sg13_hv_pmos xm_tail_pd  1 0.45 1 pd       {on 0.0 {0}}       {1} ""]
    lappend rows [list sg13_hv_pmos xm_tail_rel 1 0.45 1 kill     {top 0.13 {0} on -0.61 {1}} {} vdd]
    lappend rows [list sg13_hv_pmos xm_kb_p     4 0.45 1 released {kill_b 0.0 {0}}   {1} ""]
    lappend rows [list sg13_hv_pmos xm_kill_p   2 0.45 1 kill_b   {kill 0.0 {0}}     {1} ""]
    lappend rows [list sg13_hv_pmos xm_keep_p   1 8    1 released {hold 0.0 {0}}     {1} ""]
    lappend rows [list sg13_hv_pmos xm_out_p    1 2    1 hold     {released 0.0 {0}} {1} ""]
    foreach side {bp lp} {
        lappend rows [list sg13_hv_pmos xm_ref_${side}1 6 2 1 vcm   {settled 0.0 {0}}  {1} tail_$side]
        lappend rows [list sg13_hv_pmos xm_$side        2 2 1 $side [list low_$side 0.0 {0}] {1} tail_$side]
        lappend rows [list sg13_hv_pmos xm_ref_${side}2 6 2 1 vcm   {settled 0.0 {0}}  {1} tail_$side]
    }

    # A new well gets 1.8 um of p-well from the last (NW.b1), and the first
    # PMOS more room from the NMOS below it.
    set y 4.5
    set well ""
    foreach row $rows {
        lassign $row type device w l nf gate rails ties bulk
        set h [expr {$w / 2.0}]
        set row_well [expr {$type eq "sg13_hv_pmos" ? ($bulk eq "" ? "vdd" : $bulk) : ""}]
        if {$row_well ne $well} {
            set y [expr {$y + ($well eq "" ? 2.5 : 1.0)}]
            set well $row_well
        }
        set cy [expr {$y + 1.5 + $h}]
        unit $type $device $w $l $nf $xcol $cy $gate $rails $ties $bulk
        set y [expr {$cy + $h + 1.5 + ($type eq "sg13_hv_pmos" ? 1.0 : 0.0)}]
    }
    set height [expr {max($y, 157.0) + 1.0}]

    draw_trunks $ports $height
    flush_cuts
    set k 1
    foreach net $ports {
        label_port $net m4 $::trunk($net) [expr {$height - 0.5}] $k
        incr k
    }
}

if {[catch {
    range_hold_cell
    write_cell range_hold
} message]} {
    puts stderr "range_hold.tcl: $message"
    exit 1
}
quit -noprompt
