# netgen setup for slicefabric: the kit sky130A setup, plus our own physical cells (well tap, fill:
# SLF_LVS_IGNORE, the cells of kind physical in their data, set by lvs.py) treated as the kit treats
# its tapvpwrvgnd/fill cells when they are subcells of the compared circuit: ignored (they hold no
# devices) and parallelisable. The compared top cell itself is never ignored (SLF_LVS_TOP1/2 name it).
source [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
set slf_own_cells $::env(SLF_LVS_IGNORE)
foreach {circ cells top} [list -circuit1 $cells1 $::env(SLF_LVS_TOP1) -circuit2 $cells2 $::env(SLF_LVS_TOP2)] {
    foreach cell $cells {
        if {[lsearch -exact $slf_own_cells $cell] >= 0 && $cell ne $top} {
            puts "slicefabric setup: ignoring own cell $cell in $circ"
            ignore class "$circ $cell"
        }
    }
}
