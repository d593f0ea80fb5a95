# lawtune_sar: the 20 MHz clock locked to the reference tone; the SAR runs on its falling edge
current_design lawtune_sar

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# dec: the comparator decides after the rising edge, 4.1 ns at the worst crossing (1.7 V,
# 0.5 mV overdrive, benches/comp.sp), at least 1 ns at the fastest; a 6 ns budget at the input
set_input_delay -max 6.0 -clock clk [get_ports dec]
set_input_delay -min 1.0 -clock clk [get_ports dec]
set_input_transition 0.5 [get_ports dec]

# rst_n from the bench, released 1 ns after a rising edge through 1 kohm
set_input_delay -max 5.0 -clock clk [get_ports rst_n]
set_input_delay -min 1.0 -clock clk [get_ports rst_n]

# outputs drive the kit buffers in front of the DAC switches and the comparator's clock gate
set_output_delay 5.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
