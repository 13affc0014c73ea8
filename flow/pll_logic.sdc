# PLL logic constraints

current_design pll_logic

# Port budgets count from the mean clock arrival at the registers, so that a
# bus input does not earn hold buffers for the whole clock-tree latency.
source /opt/signoff/sdc.tcl

# clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# The divider output is fastest at N = 16 with the ring at its top frequency
# (about 1.85 GHz at ff_cold), 8.65 ns, so 8.6 ns covers every setting.
create_clock -name div_clk -period 8.6 [get_ports div_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derate, 5% early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# port groups
set bus_inputs [get_ports {reg_en reg_we reg_addr[*] reg_wdata[*] count[*]}]
set async_inputs [get_ports {rst_n wide inwin vlow vhigh}]
set bus_outputs [get_ports {reg_rdata[*]}]
set analog_outputs [get_ports {band[*] nsel[*] gate_k[*] gain[*] vhold calsel cp_en ss_en csel[*] window clear lock}]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $bus_inputs $async_inputs]
set_load 0.01 [all_outputs]

# Bus and count inputs get 40% of the reference period outside. The fast
# count has settled two cycles before it is read, so the bus budget covers it.
set reference [at_mean_arrival ref_clk]
set_input_delay {*}$reference -max 8.0 $bus_inputs
set_input_delay {*}$reference -min 0.0 $bus_inputs

# The reset and the analog flags are asynchronous and enter two-flip-flop
# synchronisers only. They keep a setup bound but have no hold requirement.
set_input_delay {*}$reference -max 0.0 $async_inputs
set_input_delay {*}$reference -min 0.0 $async_inputs
set_false_path -hold -from $async_inputs

# Read data takes 40% of the period at the bus master. The analog controls
# must settle within the reference cycle, with a 4 ns margin.
set_output_delay {*}$reference -max 8.0 $bus_outputs
set_output_delay {*}$reference -min 0.0 $bus_outputs
set_output_delay {*}$reference -max 4.0 $analog_outputs
set_output_delay {*}$reference -min 0.0 $analog_outputs

# Crossings get a datapath bound of one divider period instead of clock
# groups, which would leave the synchroniser inputs and the handshaken count
# unbounded. Every crossing ends in a synchroniser or a handshake, so hold
# across the two clocks is not checked. The same bound covers the reset into
# the divider's reset synchroniser and the live ref_lost gate on the outputs.
set_max_delay 8.6 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_max_delay 8.6 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
