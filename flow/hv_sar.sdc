# hv_sar at the 1 MHz sensor clock

current_design hv_sar

set period 1000.0

# clocks
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The strobe is the comparator's clock (clk low, gated by the search flag), so we make it a
# generated clock on its pin. The analog side's budgets below then count from the strobe edge
# and include the gate inside hv_sar. Without -combinational, OpenSTA takes its latency through
# the search flag's register instead of the gate's clock input.
create_generated_clock -name strobe -source [get_ports clk] -combinational -invert [get_ports strobe]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# The pins from outside the IP are taken as driven by a buf_2 of the system's logic. cmp comes
# from hv_lsdn, whose output edge (20 to 80 %) into 10 fF is 0.41 ns at ss_cold and 0.12 ns at
# ff_hot on its schematic.
set outside_inputs [get_ports {clk rst_n cal_req trim_load trim_code[*] trim_half fd pair ena}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $outside_inputs
set_input_transition -max 0.45 [get_ports cmp]
set_input_transition -min 0.12 [get_ports cmp]

# loads
# Each output drives one hv_lsup input (13 fF at ss_cold, 15 fF at ff_hot on its schematic) and
# its wire.
# code and half also leave the IP as pins, which adds 10 fF. connect and fd_sel also drive the
# and2 that closes the second output switch, 2 fF more. pair_sel and ena_sel get the load of
# fd_sel. done now leaves only as a pin, and we keep the load of code for it.
set_load 0.020 [get_ports strobe]
set_load 0.030 [get_ports {code[*] half done}]
set_load 0.022 [get_ports {fd_sel pair_sel ena_sel connect}]

# comparator decision
# cmp returns through hv_lsup, the StrongARM and SR latches and hv_lsdn, in 3.6 ns at ss_cold
# and 1.4 ns at ff_hot with 5 mV of overdrive (shift and comp benches). The maximum allows 10 ns
# more for a decision near the trip point.
set_input_delay -clock strobe -max 15.0 [get_ports cmp]
set_input_delay -clock strobe -min 1.0 [get_ports cmp]

# DAC code
# The code must reach the shifters 450 ns ahead of the strobe, because the DAC and the OTA need
# about 5.5 time constants of up to 80 ns to settle. It must also hold for 20 ns after the
# strobe while the latch decides. done, fd_sel, pair_sel, ena_sel and connect leave through the
# same shifters or buffers and get the same budget.
set dac_outputs [get_ports {code[*] half done fd_sel pair_sel ena_sel connect}]
set_output_delay -clock strobe -max 450.0 $dac_outputs
set_output_delay -clock strobe -min -20.0 $dac_outputs

# asynchronous pins
# rst_n, cal_req, trim_load, fd, pair and ena meet two-flop synchronisers. trim_code and trim_half
# are sampled without one, so they must be steady from before trim_load rises until two cycles
# after it falls. Each of these pins keeps a 10 ns bound to its first flop instead of a clocked
# check.
set async_inputs [get_ports {rst_n cal_req trim_load trim_code[*] trim_half fd pair ena}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 10.0
set_false_path -hold -from $async_inputs

# strobe gate
# OpenSTA infers no clock-gating check on the gate that makes strobe, because that clock reaches
# no register inside hv_sar. We find the gate behind the output buffer and check that the search
# flag changes only while clk is high. A data check is zero-cycle by default, so the multicycles
# move its setup to the next fall of clk and its hold to the same rise.
set gate_output [get_pins -of_objects [get_nets strobe] -filter "direction==output"]
while {[llength [set gate_inputs [get_pins -of_objects [get_cells -of_objects $gate_output] \
                                      -filter "direction==input"]]] == 1} {
    set gate_output [get_pins -of_objects [get_nets -of_objects $gate_inputs] -filter "direction==output"]
}
set gate_clock {}
set gate_enable {}
foreach pin $gate_inputs {
    if {[llength [get_property $pin clocks]]} {
        lappend gate_clock $pin
    } else {
        lappend gate_enable $pin
    }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
    error "the gate that drives strobe has no single clock and enable input"
}
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0.0
set_data_check -fall_from $gate_clock -to $gate_enable -setup 0.0
set_multicycle_path -setup 1 -through $gate_enable -fall_to [get_clocks clk]
set_multicycle_path -setup 2 -through $gate_enable -rise_to [get_clocks clk]
