# zamfly_logic constraints

set period 20.0

# Clocks
create_clock -name ref -period $period [get_ports ref_clk]
create_clock -name fb -period $period [get_ports fb]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# fb and the reference meet only in the two-flop synchronisers of bit_sync and in the
# output gates that combine a flag of each domain, so neither domain times against the other.
set_clock_groups -asynchronous -group ref -group fb

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {ref_clk fb}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Register port from the host, registered on the reference
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref -max [expr 0.4 * $period] $host_inputs
set_input_delay -clock ref -min 1.0 $host_inputs

set host_outputs [get_ports {reg_rdata[*] locked cal_fail}]
set_output_delay -clock ref -max [expr 0.4 * $period] $host_outputs
set_output_delay -clock ref -min 0.0 $host_outputs

# Controls of the loop, the selector and the comparator
set analog_outputs [get_ports {band[*] pump_code[*] pump_en preset preset_code[*] word[*] depth[*]
    word_load selector_run threshold[*] trim_a[*] trim_b[*] trim_c[*] trim_d[*] trim_mode clear
    hold_stretch release}]
set_output_delay -clock ref -max [expr 0.25 * $period] $analog_outputs
set_output_delay -clock ref -min 0.0 $analog_outputs

# These outputs also pass an fb-domain flag through a gate, so they get a budget on fb too.
set mixed_outputs [get_ports {locked pump_en hold_stretch depth[*] word_load}]
set_output_delay -clock fb -max [expr 0.25 * $period] -add_delay $mixed_outputs
set_output_delay -clock fb -min 0.0 -add_delay $mixed_outputs

# PFD dn rises just after the rising edge of fb and is sampled on its falling edge
set_input_delay -clock fb -max 2.0 [get_ports pfd_dn]
set_input_delay -clock fb -min 0.2 [get_ports pfd_dn]

# The comparator flags change at any time and enter only the first stage of a synchroniser.
# They are given the reference as a clock only so that their wire to that stage can be bounded
# to a quarter period, and they carry no hold check.
set comparator_flags [get_ports {trip_a trip_b trip_c trip_d trip_seen stretching}]
set_input_delay -clock ref 0.0 $comparator_flags
set_max_delay -ignore_clock_latency [expr 0.25 * $period] -from $comparator_flags
set_false_path -hold -from $comparator_flags

# The reset is asserted at once and released through reset_sync in each domain, so its port
# is not timed.
set_input_delay -clock ref 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
