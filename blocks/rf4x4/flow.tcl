# rf4x4 place and route

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build $root/build
set output $build/rf4x4
file mkdir $output
set_thread_count 2

# Taps 35 sites apart leave 14.88 um between them, room for one vl_welatch_1 (14.40 um)
# and within the row's 15 um, which vigillatch.taps checks on the written DEF
set tap_pitch_sites 35
set taps_per_row 6
set rows 5

proc say {text} {
  puts "rf4x4: $text"
  flush stdout
}

proc microns {dbu} {
  return [expr {$dbu / double([[ord::get_db_block] getDbUnitsPerMicron])}]
}

# Read the technology, site and cells
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $build/lef/vl_site.lef
foreach lef [lsort [glob $build/lef/vl_*_*.lef]] {
  read_lef $lef
}
foreach lib [lsort [glob $build/lib/vigillatch_tt*.lib]] {
  read_liberty $lib
}
read_verilog $root/blocks/rf4x4/rf4x4.v
link_design rf4x4

# Size the core to whole tap spans
set site NULL
foreach lib [[ord::get_db] getLibs] {
  if {[$lib findSite HvCoreSite] ne "NULL"} {
    set site [$lib findSite HvCoreSite]
  }
}
set site_width [microns [$site getWidth]]
set row_height [microns [$site getHeight]]
set tap_width [microns [[[ord::get_db] findMaster vl_tap_1] getWidth]]
set tap_pitch [expr {$tap_pitch_sites * $site_width}]
set core_width [expr {($taps_per_row - 1) * $tap_pitch + $tap_width}]
set core_height [expr {$rows * $row_height}]
set margin_x [expr {10 * $site_width}]
set margin_y $row_height
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]

# Keep the die origin on the site grid, so Metal2 tracks at 0.24 + 0.48k cross the
# site centres and Metal1 tracks at 0.42k meet every row's pins
initialize_floorplan -site HvCoreSite \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# Set the routing tracks
make_tracks Metal1
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal3
make_tracks Metal4
make_tracks Metal5
make_tracks TopMetal1
make_tracks TopMetal2

# Place taps at both ends of every row and one pitch apart between them
set block [ord::get_db_block]
set tap_master [[ord::get_db] findMaster vl_tap_1]
set tap_index 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set pitch_dbu [expr {$tap_pitch_sites * [$site getWidth]}]
  for {set x [$box xMin]} {$x + [$tap_master getWidth] <= [$box xMax]} {incr x $pitch_dbu} {
    set tap [odb::dbInst_create $block $tap_master "tap_$tap_index"]
    $tap setOrient [$row getOrient]
    $tap setLocation $x [$box yMin]
    $tap setPlacementStatus LOCKED
    incr tap_index
  }
  if {$x - $pitch_dbu + [$tap_master getWidth] != [$box xMax]} {
    error "row [$row getName] does not end on a tap"
  }
}
say "placed $tap_index taps"

# Connect the supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Build the grid: Metal1 rails and Metal4 straps. Straps on Metal2 made detailed
# placement fail, so the lowest strap layer is Metal4
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 16.8 -offset 4.0 -spacing 2.0
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# Place the pins
set_routing_layers -signal Metal2-Metal5
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 2.0 -min_distance 0.96

# Place the cells
global_placement -density 0.7
detailed_placement
optimize_mirroring
check_placement -verbose

# Fill every gap, then connect the fills' rails
filler_placement {vl_fill_2 vl_fill_1}
global_connect
check_placement -verbose

# Route
global_route -congestion_iterations 50
detailed_route -output_drc $output/route_drc.rpt
set violations [detailed_route_num_drvs]
say "detailed routing left $violations violations"

# Write the database and DEF
write_db $output/rf4x4.odb
write_def $output/rf4x4.def
write_verilog $output/rf4x4_final.v

# Extract the routed parasitics with the kit platform's OpenRCX rules. The rules hold one
# process corner, so the one SPEF serves the tt, ss and ff timing runs
if {![info exists ::env(FLOW_HOME)]} {
  error "set FLOW_HOME to the ORFS flow folder"
}
set rcx_rules $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
if {![file exists $rcx_rules]} {
  error "no OpenRCX rules at $rcx_rules"
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules
write_spef $output/rf4x4.spef
say "wrote $output/rf4x4.spef"

if {$violations != 0} {
  error "detailed routing left $violations violations"
}
say "wrote $output/rf4x4.odb and rf4x4.def"

# Report the size and the cells by type
report_design_area
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
foreach master [lsort [dict keys $counts]] {
  say "[dict get $counts $master] $master"
}
say "die [microns [[$block getDieArea] dx]] by [microns [[$block getDieArea] dy]] um, core $core_width by $core_height um"
