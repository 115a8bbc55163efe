# Constraints of the logic of one die

current_design phy_ctrl

# Transmit clocks from the divider chain
create_clock -name clk250 -period 4.0 [get_ports clk250]
create_clock -name clk125 -period 8.0 [get_ports clk125]

# clk125 is divided from the rising edge of clk250 by cmos_div2 and its buffer, so it lags clk250 by 0.05 to
# 0.6 ns. The latency takes the middle of that range and the inter-clock uncertainty the rest, so that paths
# within one clock keep no spread of their own.
set_clock_latency -source 0.30 [get_clocks clk125]

# Receive clocks from the forwarded clock, divided the same way
create_clock -name clk250r -period 4.0 [get_ports clk250r]
create_clock -name clk125r -period 8.0 [get_ports clk125r]
set_clock_latency -source 0.30 [get_clocks clk125r]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
foreach {fast slow} {clk250 clk125 clk250r clk125r} {
  set_clock_uncertainty -from [get_clocks $fast] -to [get_clocks $slow] -setup 0.35
  set_clock_uncertainty -from [get_clocks $fast] -to [get_clocks $slow] -hold 0.30
  set_clock_uncertainty -from [get_clocks $slow] -to [get_clocks $fast] -setup 0.35
  set_clock_uncertainty -from [get_clocks $slow] -to [get_clocks $fast] -hold 0.30
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Crossings between the transmit and receive clocks go through two-stage synchronisers or a handshake, so
# each keeps a bound of one fast period on its path and has no hold check
set transmit [get_clocks {clk125 clk250}]
set receive  [get_clocks {clk125r clk250r}]
set_max_delay 4.0 -ignore_clock_latency -from $transmit -to $receive
set_max_delay 4.0 -ignore_clock_latency -from $receive -to $transmit
set_false_path -hold -from $transmit -to $receive
set_false_path -hold -from $receive -to $transmit

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets count from the mean clock arrival at this block's registers, because the host logic and the
# analog blocks at the ports are clocked from the same nets. Before the tree is built the words below are
# only the clock, and the flow reads this file again once the tree stands.
source /opt/signoff/sdc.tcl
set at125  [at_mean_arrival clk125]
set at250  [at_mean_arrival clk250]
set at125r [at_mean_arrival clk125r]
set at250r [at_mean_arrival clk250r]

set register_inputs [get_ports {reg_addr* reg_write reg_wdata* tx_data* zcal_cmp trim_cmp}]
set_input_delay {*}$at125 -max 2.0 $register_inputs
set_input_delay {*}$at125 -min 0.0 $register_inputs

set_input_delay {*}$at250r -max 1.0 [get_ports rx_beats*]
set_input_delay {*}$at250r -min 0.0 [get_ports rx_beats*]

set code_outputs [get_ports {reg_rdata* zcal_leg* zcal_swap zcal_code* pu_code* pd_code* t_code* trim_code*
                             vref_code* state* sequencer_error mission}]
set_output_delay {*}$at125 -max 2.0 $code_outputs
set_output_delay {*}$at125 -min 0.0 $code_outputs

set_output_delay {*}$at250 -max 1.0 [get_ports tx_beats*]
set_output_delay {*}$at250 -min 0.0 [get_ports tx_beats*]

set_output_delay {*}$at125r -max 2.0 [get_ports {rx_data* rx_valid}]
set_output_delay {*}$at125r -min 0.0 [get_ports {rx_data* rx_valid}]

# rst_n reaches only the asynchronous clears of reset_hold and the AND that asserts each domain's reset,
# and every release is timed from reset_hold's own register
set_false_path -from [get_ports rst_n]

# rx_role is a strap that is set before reset is released
set_false_path -from [get_ports rx_role]
