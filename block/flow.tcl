# run from the repository root by make block, with the platform already written
set out build/block
set platform $out/platform
set top comparator
set tap etchloop_hv__tap_1

# floorplan in sites and rows, so that every track of the template lands on its pitch
set site 0.48
set row 4.07
set core_sites 96
set core_rows 11
set margin_x [expr {10 * $site}]
set margin_y $row

read_lef $platform/etchloop_hv.tlef
foreach lef [lsort [glob cells/etchloop_hv__*.lef]] {
  read_lef $lef
}
read_verilog $out/$top.v
link_design $top

set core_x [expr {$core_sites * $site}]
set core_y [expr {$core_rows * $row}]
initialize_floorplan -site etchloop_hv_site \
  -die_area [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]]
source $platform/tracks.tcl

# a tap at each row end and every 24 um between, as design review finding 6 asks
tapcell -distance 12 -tapcell_master $tap -endcap_master $tap

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.8 -offset 6.9
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6 -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
filler_placement [list etchloop_hv__fill_8 etchloop_hv__fill_4 etchloop_hv__fill_2 etchloop_hv__fill_1]
check_placement -verbose
write_def $out/placed.def

set_routing_layers -signal met1-met4
global_route -congestion_iterations 30
detailed_route -output_drc $out/route_drc.rpt -verbose 0 -droute_end_iter 64 -or_seed 1
# a route that the router could not clean ends the flow here
set markers [open $out/route_drc.rpt]
set report [read $markers]
close $markers
if {[string trim $report] ne ""} {
  error "detailed routing left violations, listed in $out/route_drc.rpt"
}
check_antennas

# the database and DEF are written before extraction, which drops the router's patches
write_db $out/final.odb
write_def $out/final.def
write_verilog $out/final.v
report_design_area

# nominal wires for tt and the largest for ss, from the kit's OpenRCX rules
define_process_corner -ext_model_index 0 rules
foreach {corner rules} {tt nom ss max} {
  extract_parasitics -ext_model_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rules.calibre
  write_spef $out/final_$corner.spef
}
