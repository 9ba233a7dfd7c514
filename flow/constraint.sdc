# Constraints of dpll_logic_block on ASAP7 (ps and fF)

current_design dpll_logic_block

# clocks
set ref_period 4000
set prescaler_period 333

create_clock -name ref -period $ref_period [get_ports clock]

# The prescaler's output at its highest: 12 GHz over 4, where 12 GHz is the prescaler's own limit,
# 1.15 times the ring's top at ff_cold
create_clock -name prescaler -period $prescaler_period [get_ports prescaler_clock]

set_clock_uncertainty -setup 100 [get_clocks ref]
set_clock_uncertainty -hold 20 [get_clocks ref]
set_clock_uncertainty -setup 20 [get_clocks prescaler]
set_clock_uncertainty -hold 10 [get_clocks prescaler]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]

# TDC word and lead, launched by the TDC's retiming flop on REF's falling edge
set tdc_inputs [get_ports {q[*] lead}]
set_input_delay -clock ref -clock_fall -max 150 $tdc_inputs
set_input_delay -clock ref -clock_fall -min 30 $tdc_inputs
# The datasheet's load for each TDC output is 2 fF: the input buffer that the flow puts on the
# port (0.53 fF on BUFx2's pin A, which the Liberty adds) and 1.5 fF of wire, set here
set_load 1.5 $tdc_inputs

# reset and register port, from the host's flops on REF
set host_inputs [get_ports {rst_n reg_address[*] reg_write_data[*] reg_write}]
set_input_delay -clock ref -max [expr 0.2 * $ref_period] $host_inputs
set_input_delay -clock ref -min 50 $host_inputs

set host_outputs [get_ports {reg_read_data[*] locked cal_fail}]
set_output_delay -clock ref -max [expr 0.2 * $ref_period] $host_outputs
set_output_delay -clock ref -min 0 $host_outputs
set_load 5 $host_outputs

# outputs to the analog side
set analog_outputs [get_ports {band[*] i_u[*] i_b[*] p[*] bias_en m[*] s[*]}]
set_output_delay -clock ref -max [expr 0.25 * $ref_period] $analog_outputs
set_output_delay -clock ref -min 0 $analog_outputs

# Each band bit drives its switches' gates in all three ring stages directly, about 0.1 fF a fin
# (1152 fins on band[3]), so those loads are large. The rest drive one small inverter or static gate.
set_load 2 [get_ports {i_u[*] i_b[*] p[*] bias_en m[*] s[*]}]
set_load 117 [get_ports {band[3]}]
set_load 60 [get_ports {band[2]}]
set_load 31 [get_ports {band[1]}]
set_load 16 [get_ports {band[0]}]

# The Gray count crosses from the prescaler's clock into REF's two-flop synchroniser. Its delay is
# bounded to one prescaler period so that REF can catch at most one bit in flight, and hold across
# the two unrelated clocks means nothing.
set_max_delay -ignore_clock_latency -from [get_clocks prescaler] -to [get_clocks ref] $prescaler_period
set_false_path -hold -from [get_clocks prescaler] -to [get_clocks ref]

# The counter's reset is released from REF while the prescaler may be running. It is bounded to half
# a REF period. A count disturbed at release only offsets the count, and every frequency count is
# the difference of two readings taken long after release.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks prescaler] [expr 0.5 * $ref_period]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks prescaler]
