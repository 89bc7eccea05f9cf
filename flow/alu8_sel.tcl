# alu8_sel place and route

foreach name {PLATFORM_DIR LEF_FILES LIB_FILE NETLIST OUT TAP_CELL TAP_DISTANCE UTILISATION} {
  if { ![info exists ::env($name)] } {
    puts stderr "alu8_sel.tcl: environment variable $name is not set"
    exit 2
  }
}
set platform $::env(PLATFORM_DIR)
set out $::env(OUT)
set tap $::env(TAP_CELL)

# Read the technology, cells and netlist
read_lef $platform/tech.lef
foreach lef $::env(LEF_FILES) {
  read_lef $lef
}
read_liberty $::env(LIB_FILE)
read_verilog $::env(NETLIST)
link_design alu8_sel

# Make calm12t rows and the kit's tracks
initialize_floorplan -site calm12t -utilization $::env(UTILISATION) -aspect_ratio 1 -core_space 6.12
source $platform/make_tracks.tcl

# Place taps at the derived distance
tapcell -distance $::env(TAP_DISTANCE) -tapcell_master $tap -tap_prefix TAP_

# Build the power grid
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
pdngen

# Place pins and cells
source $platform/setRC.tcl
set_routing_layers -signal met1-met5
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6 -skip_io
place_pins -hor_layers met3 -ver_layers met2
detailed_placement
filler_placement $tap
check_placement -verbose
write_db $out/placed.odb

# Route
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# Check antennas on every net
check_antennas -verbose -report_file $out/antenna.rpt

# Write the routed block
write_db $out/final.odb
write_def $out/final.def
write_verilog $out/final.v
puts "alu8_sel.tcl: done"
