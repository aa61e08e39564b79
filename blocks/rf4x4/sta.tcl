# rf4x4 static timing

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build $root/build
set libraries {
  tt vigillatch_tt_3p30V_25C.lib
  ss vigillatch_ss_3p00V_125C.lib
  ff vigillatch_ff_3p60V_m40C.lib
}
set enables {WE0 WE[0] WE1 WE[1] WL0 WL[0] WL1 WL[1]}

proc section {name} {
  puts "rf4x4 sta: section $name"
  flush stdout
}

# Take the corner from the environment
if {![info exists ::env(CORNER)] || ![dict exists $libraries $::env(CORNER)]} {
  error "set CORNER to one of [dict keys $libraries]"
}
set corner $::env(CORNER)
section "corner $corner [dict get $libraries $corner]"

# Read the library, the routed netlist, its parasitics and the write timing
read_liberty $build/lib/[dict get $libraries $corner]
read_verilog $build/rf4x4/rf4x4_final.v
link_design rf4x4
read_spef $build/rf4x4/rf4x4.spef
read_sdc $root/blocks/rf4x4/rf4x4.sdc
section "clocks"
report_clock_properties

# Report every data pin behind each enable, rising and falling apart. OpenSTA picks a
# latch path by its slack to the opening edge, in which the setup time plays no part,
# so both transitions are reported and the writer keeps the worse.
foreach {clock port} $enables {
  set pins {}
  foreach enable_pin [get_pins -of_objects [get_nets $port]] {
    set instance [file dirname [get_full_name $enable_pin]]
    foreach name {D BL BL_N} {
      lappend pins {*}[get_pins -quiet $instance/$name]
    }
  }
  if {[llength $pins] == 0} {
    error "no data pins behind $port"
  }
  set count [llength $pins]
  section "setup $clock $count"
  foreach edge {-rise_to -fall_to} {
    report_checks -path_delay max $edge $pins -group_path_count $count \
      -endpoint_path_count 1 -format full_clock_expanded -fields {slew cap} -digits 3
  }
  section "hold $clock $count"
  report_checks -path_delay min -to $pins -group_path_count $count \
    -endpoint_path_count 1 -format full_clock_expanded -fields {slew cap} -digits 3
}

# Report the enable pulse width at every latch
section "pulse"
report_check_types -min_pulse_width -verbose -max_count 1000 -digits 3

# List the unconstrained endpoints, which must be outputs and supplies only
section "unconstrained"
check_setup -verbose -unconstrained_endpoints
section "end"
