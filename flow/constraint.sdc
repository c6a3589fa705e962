# Sequencer constraints

# Clock, 3 MHz
set period 333.333
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Drivers and loads
set inputs [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.01 [all_outputs]

# Derate 5% early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Tester pins and reset
set tester [get_ports {rst_n ext force_en force_d[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $tester
set_input_delay {*}$outside -min 0 $tester

# Comparator decisions
# The comparators strobe after phi2 has fallen, near the rising clock edge, and decide
# within 20 ns. The falling edge registers them.
set decisions [get_ports {hi lo}]
set_input_delay {*}$outside -max 40 $decisions
set_input_delay {*}$outside -min 0 $decisions

# Phi2 enables, latched in clockgen until phi2 rises near the falling clock edge
set_output_delay {*}$outside -clock_fall -max 20 [get_ports {en_phi2[*]}]
set_output_delay {*}$outside -clock_fall -min 0 [get_ports {en_phi2[*]}]

# Phi1 enables, latched in clockgen until phi1 rises near the rising clock edge
set_output_delay {*}$outside -max 20 [get_ports {en_phi1[*]}]
set_output_delay {*}$outside -min 0 [get_ports {en_phi1[*]}]

# Code outputs
set codes [get_ports {dout[*] valid dout_ext[*]}]
set_output_delay {*}$outside -max [expr {0.2 * $period}] $codes
set_output_delay {*}$outside -min 0 $codes
