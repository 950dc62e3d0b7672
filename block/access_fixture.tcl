# ======================================================================
# access_fixture.tcl  placed pin access fixture of the sorrel cells
# ======================================================================
# Run by `sorrel access --fixture` as `openroad -exit`, in its work
# folder, with the environment below. The fixture places its own cells,
# because the flow re-legalises every instance to N and FS after clock
# tree synthesis.
#
#   FIXTURE_LEFS       technology LEF first, then the cell LEFs
#   FIXTURE_NETLIST    fixture.v, written by sorrel access
#   FIXTURE_PLACEMENT  lines of: instance row site orientation (N FS FN S)
#   FIXTURE_TRACKS     the platform's make_tracks.tcl
#   FIXTURE_DIE        die width and height, um

foreach name {FIXTURE_LEFS FIXTURE_NETLIST FIXTURE_PLACEMENT FIXTURE_TRACKS FIXTURE_DIE} {
    if {![info exists ::env($name)]} {
        puts stderr "access_fixture: $name is not set"
        exit 1
    }
}

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------
foreach lef $::env(FIXTURE_LEFS) {
    read_lef $lef
}
read_verilog $::env(FIXTURE_NETLIST)
link_design access_fixture

# ----------------------------------------------------------------------
# Rows and tracks
# ----------------------------------------------------------------------
# The core starts one row and ten sites in from the die, on the site grid.
lassign $::env(FIXTURE_DIE) width height
initialize_floorplan -site unithd \
    -die_area [list 0 0 $width $height] \
    -core_area [list 4.6 2.72 [expr {$width - 4.6}] [expr {$height - 2.72}]]
source $::env(FIXTURE_TRACKS)

set block [ord::get_db_block]
set rows {}
foreach row [$block getRows] {
    lappend rows [list [lindex [$row getOrigin] 1] $row]
}
set rows [lsort -integer -index 0 $rows]

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# A row of R0 takes N and FN, a row of MX takes FS and S.
array set turns {R0/N R0 R0/FN MY MX/FS MX MX/S R180}
set dbu [$block getDbUnitsPerMicron]
set handle [open $::env(FIXTURE_PLACEMENT)]
while {[gets $handle line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign $line instance index site wanted
    if {$index >= [llength $rows]} {
        puts stderr "access_fixture: $instance asks for row $index of [llength $rows]"
        exit 1
    }
    set row [lindex $rows $index 1]
    set key [$row getOrient]/$wanted
    if {![info exists turns($key)]} {
        puts stderr "access_fixture: row $index of [$row getOrient] cannot take $instance in $wanted"
        exit 1
    }
    set spacing [[$row getSite] getWidth]
    lassign [$row getOrigin] x y
    set x [expr {$x + $site * $spacing}]
    place_inst -name $instance -location [list [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]] \
        -orientation $turns($key) -status FIRM
}
close $handle

foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
        puts stderr "access_fixture: [$inst getName] is not placed"
        exit 1
    }
}

# ----------------------------------------------------------------------
# Pin access
# ----------------------------------------------------------------------
# the layers of the flow's fastroute.tcl on sky130hd
set_routing_layers -signal met1-met5
set_routing_layers -clock met3-met5
pin_access
write_db fixture.odb
