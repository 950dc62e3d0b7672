# ======================================================================
# report.tcl  figures of the routed cdc_gray_ptr block
# ======================================================================
# Run by make block as `openroad -no_init -exit` from the repository
# root, with BLOCK_RESULTS and BLOCK_LIBS set.

source [file join [file dirname [info script]] report_timing.tcl]

set results [block_report::need BLOCK_RESULTS]
set libs    [block_report::need BLOCK_LIBS]
block_report::need_files [list {*}$libs $results/6_final.odb $results/6_final.sdc $results/6_final.spef]

foreach lib $libs {
    read_liberty $lib
}
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------
array set count {}
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {[string match sosy_* $master]} {
        set kind $master
    } elseif {[regexp {__(tapvpwrvgnd|fill|decap|diode)} $master]} {
        set kind "kit tap, fill and decap"
    } else {
        set kind "kit logic"
    }
    if {![info exists count($kind)]} {
        set count($kind) 0
    }
    incr count($kind)
}
foreach kind [lsort [array names count]] {
    puts [format "cells: %-24s %d" $kind $count($kind)]
}
report_design_area

# ----------------------------------------------------------------------
# Timing at tt
# ----------------------------------------------------------------------
block_report::figures
