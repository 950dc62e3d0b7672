# ======================================================================
# report_netlist.tcl  timing figures of a gate-level netlist
# ======================================================================
# Run as `sta -no_init -exit` with BLOCK_LIBS, BLOCK_NETLIST, BLOCK_TOP
# and BLOCK_SDC set. openroad refuses link_design until a technology LEF
# is read, and this script reads none.

source [file join [file dirname [info script]] report_timing.tcl]

set libs    [block_report::need BLOCK_LIBS]
set netlist [block_report::need BLOCK_NETLIST]
set top     [block_report::need BLOCK_TOP]
set sdc     [block_report::need BLOCK_SDC]
block_report::need_files [list {*}$libs $netlist $sdc]

foreach lib $libs {
    read_liberty $lib
}
read_verilog $netlist
link_design $top
read_sdc $sdc

block_report::figures
