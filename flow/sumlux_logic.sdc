# Sumlux logic constraints

# Deserialiser and divider timing
# Taken from schematic runs of bench/deser.sp at slow (ss, 1.14 V, 100 C)
# and fast (ff, 1.26 V, 0 C), the worse corner for each bound, rounded outward.
# q after ck200 rising: 449.63 to 504.29 ps slow, 220.95 to 249.52 ps fast.
# ck100 after ck200 rising: 81.68 to 81.93 ps slow, 21.71 to 22.51 ps fast,
# with ck100 loaded as the routed port with max RC at slow and min RC at fast.
# ck200 high time: 2506.78 to 2507.09 ps slow, 2507.52 to 2508.87 ps fast.
set q_min_ns 0.220
set q_max_ns 0.505
set ck100_skew_min_ns 0.021
set ck100_skew_max_ns 0.082
set ck200_high_min_ns 2.506
set ck200_high_max_ns 2.509

# Clocks
# ck100 rises with every other ck200 rise, so both are created at time 0
# and timed as related clocks.
create_clock -name ck200 -period 5.0 [get_ports ck200]
create_clock -name ck100 -period 10.0 [get_ports ck100]

# Place ck100 against ck200 by the divider's skew
set_clock_latency -source -min $ck100_skew_min_ns [get_clocks ck100]
set_clock_latency -source -max $ck100_skew_max_ns [get_clocks ck100]

# Move the ck200 falling edge by the divider's duty-cycle error
set_clock_latency -source -fall -min [expr {$ck200_high_min_ns - 2.5}] [get_clocks ck200]
set_clock_latency -source -fall -max [expr {$ck200_high_max_ns - 2.5}] [get_clocks ck200]

# Leave room for divider jitter, which the noiseless deser runs do not show
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

# Derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Deserialiser words, launched by the ck200 rise
set words [get_ports {dq[*] eq[*]}]
set_input_delay -clock ck200 -max $q_max_ns $words
set_input_delay -clock ck200 -min $q_min_ns $words

# Register port, driven from the ck100 domain with 4 ns of outside logic
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ck100 -max 4.0 $register_inputs
set_input_delay -clock ck100 -min 0.3 $register_inputs

# Codes, thresholds, status and read data, sampled on ck100 with 4 ns outside
set_output_delay -clock ck100 -max 4.0 [all_outputs]
set_output_delay -clock ck100 -min 0.0 [all_outputs]

# Asynchronous reset
# rst_n clears the synchronisers at once, and its release is retimed there,
# so recovery and removal against the port are replaced by a bound of one
# ck200 period from the pin to each synchroniser flop, and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
