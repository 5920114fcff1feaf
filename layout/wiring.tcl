# ----------------------------------------------------------------------
# wiring.tcl  capacitance of the top level's own wires
# ----------------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "wiring.tcl: PDK_ROOT is not set"
    exit 1
}
if {[catch {
    file mkdir build/magic/wiring
    gds read build/gds/donquad_wiring.gds
    load donquad_wiring
    select top cell
    extract path build/magic/wiring
    extract all
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -p build/magic/wiring -o build/magic/donquad_wiring.spice
} message]} {
    puts stderr "wiring.tcl: $message"
    exit 1
}
quit -noprompt
