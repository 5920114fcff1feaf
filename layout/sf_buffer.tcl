# ----------------------------------------------------------------------
# sf_buffer.tcl  Magic layout of the three output buffers
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] column.tcl]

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
    mim xc_gate 15.0 [expr {$cy - 40.0}] gate vss 26
    mim xc_cas  15.0 [expr {$cy + 45.0}] vcas vss 26

    # device column, bottom to top
    set y 4.5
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
        unit $type $device $w $l $nf $xcol $cy $gate $rails $ties
        set y [expr {$cy + $h + 1.5 + ($type eq "sg13_hv_pmos" ? 1.0 : 0.0)}]
        set previous [expr {$type eq "sg13_hv_pmos" ? "pmos" : "nmos"}]
    }
    if {$y > $height} {error "$name: the device column is $y um high"}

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
    foreach {name fingers follower sink_rows} {sf_buffer_lp 32 16 2 sf_buffer_bp 88 16 4 sf_buffer_hp 32 8 2} {
        buffer_cell $name $fingers $follower $sink_rows
        write_cell $name
    }
} message]} {
    puts stderr "sf_buffer.tcl: $message"
    exit 1
}
quit -noprompt
