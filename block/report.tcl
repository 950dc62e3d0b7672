# ======================================================================
# report.tcl  figures of the routed cdc_gray_ptr block
# ======================================================================
# Run by make block as `openroad -exit` from the repository root, with
# BLOCK_RESULTS and BLOCK_LIBS set.

foreach name {BLOCK_RESULTS BLOCK_LIBS} {
    if {![info exists ::env($name)]} {
        puts stderr "report: $name is not set"
        exit 1
    }
}
set results $::env(BLOCK_RESULTS)

foreach lib $::env(BLOCK_LIBS) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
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
foreach clock {wclk rclk} {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -to [get_clocks $clock] -group_path_count 1]
        if {[llength $paths] == 0} {
            puts stderr "report: no $check path ends at $clock"
            exit 1
        }
        set slack [get_property [lindex $paths 0] slack]
        puts [format "worst %s slack, paths captured by %s: %.3f ns" $check $clock $slack]
    }
}

# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
# bounded by set_max_delay in the SDC, so these paths carry no clock
# relation and are reported apart from the two clocks' own paths
foreach {source target} {wclk rclk rclk wclk} {
    set paths [find_timing_paths -path_delay max -from [get_clocks $source] -to [get_clocks $target] \
                   -group_path_count 1]
    if {[llength $paths] == 0} {
        puts stderr "report: no path crosses from $source to $target"
        exit 1
    }
    set slack [get_property [lindex $paths 0] slack]
    puts [format "worst max-delay slack, %s to %s: %.3f ns" $source $target $slack]
}
