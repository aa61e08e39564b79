# rf4x4 write timing

# Set the enables, each its own clock high for 2 ns in every 100 ns
create_clock -name WE0 -period 100 -waveform {0 2} [get_ports {WE[0]}]
create_clock -name WE1 -period 100 -waveform {0 2} [get_ports {WE[1]}]
create_clock -name WL0 -period 100 -waveform {0 2} [get_ports {WL[0]}]
create_clock -name WL1 -period 100 -waveform {0 2} [get_ports {WL[1]}]
set_propagated_clock [all_clocks]

# Only one enable is asserted in a write, so no path runs between them
set_clock_groups -logically_exclusive -group WE0 -group WE1 -group WL0 -group WL1

# Time D against every enable. The latches close on the falling edge, where both their
# setup and hold are checked. D is valid 3 ns before the falling edge, stated as 1 ns
# before the rising edge, because OpenSTA pairs a rise-launched input with the falling
# edge of the same pulse but a fall-launched one with the next pulse. D is held 1 ns
# after the falling edge, stated against that edge.
foreach enable {WE0 WE1 WL0 WL1} {
  set_input_delay -clock $enable -max -1.0 -add_delay [get_ports {D[*]}]
  set_input_delay -clock $enable -clock_fall -min 1.0 -add_delay [get_ports {D[*]}]
}

# Set the driver slew and the output load
set_input_transition 0.2 [all_inputs]
set_load 0.02 [get_ports {Q[*]}]
