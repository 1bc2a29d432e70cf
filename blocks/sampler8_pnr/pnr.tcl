# ==============================================================================
# pnr.tcl
# Floorplan, placement, supplies and routing of sampler8_pnr
# ==============================================================================

set out    build/block
set design sampler8_pnr

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "pnr: PDK_ROOT is not set"
    exit 1
}

# Route the netlist that splitdelay.block has just written, which the Makefile
# names. The committed copy lags a spec change until it is copied over.
if {![info exists ::env(SDS_BLOCK_NETLIST)] || $::env(SDS_BLOCK_NETLIST) eq ""} {
    puts stderr "pnr: SDS_BLOCK_NETLIST is not set, give it the netlist that splitdelay.block writes"
    exit 1
}

set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set netlist  $::env(SDS_BLOCK_NETLIST)
foreach path [list $tech_lef lef/splitdelay.lef $out/place.tcl $netlist] {
    if {![file exists $path]} {
        puts stderr "pnr: $path is missing"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Views and netlist
# ------------------------------------------------------------------------------

read_lef $tech_lef
read_lef lef/splitdelay.lef
read_verilog $netlist
link_design $design

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# Rows of sds_site, alternate rows flipped
source $out/place.tcl
sds_floorplan

# Routing tracks on the kit's pitches, from the die's origin, so that the
# slices' Metal3 pin tracks and the Metal5 VCTRL track lie on them
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# Every instance at its fixed place, and the pins on the die's edge
sds_place
sds_pins

check_placement -verbose

# ------------------------------------------------------------------------------
# Supplies: the slices' Metal1 rails, joined by Metal2 straps over the taps at
# both ends of the rows
# ------------------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS

set core [ord::get_core_area]
set core_x [lindex $core 0]
set core_w [expr {[lindex $core 2] - $core_x}]
set tap_w  [expr {[[[ord::get_db] findMaster sds_tap] getWidth] / double([[ord::get_db_block] getDbUnitsPerMicron])}]

define_pdn_grid -name rails -voltage_domains Core -starts_with POWER
add_pdn_stripe -grid rails -layer Metal1 -width 0.60 -followpins
add_pdn_stripe -grid rails -layer Metal2 -width 0.40 -spacing 0.40 \
    -offset 0.24 -pitch [expr {$core_w - $tap_w}] -starts_with POWER
add_pdn_connect -grid rails -layers {Metal1 Metal2}
pdngen

# Supply pins of the block on its left straps
set block [ord::get_db_block]
foreach name {VDD VSS} type {POWER GROUND} {
    set net [$block findNet $name]
    set strap ""
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {[$box isVia] || [[$box getTechLayer] getName] ne "Metal2"} { continue }
            if {$strap eq "" || [$box xMin] < [$strap xMin]} { set strap $box }
        }
    }
    if {$strap eq ""} {
        puts stderr "pnr: $name has no Metal2 strap"
        exit 1
    }
    set term [odb::dbBTerm_create $net $name]
    $term setIoType INOUT
    $term setSigType $type
    set pin [odb::dbBPin_create $term]
    odb::dbBox_create $pin [$strap getTechLayer] [$strap xMin] [$strap yMin] [$strap xMax] [$strap yMax]
    $pin setPlacementStatus FIRM
}

# ------------------------------------------------------------------------------
# Routing: signals on Metal2 to Metal5
# ------------------------------------------------------------------------------

set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -or_seed 1 \
    -output_drc $out/route_drc.rpt -verbose 1
check_antennas -report_file $out/antenna.rpt

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

write_db  $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.v
report_wire_length -net * -detailed_route -file $out/wire_length.rpt
puts "pnr: wrote $out/$design.odb and $out/$design.def"
