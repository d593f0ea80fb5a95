# lawtune_sar: the 20 MHz clock locked to the reference tone; the SAR runs on its falling edge
current_design lawtune_sar

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# dec: the comparator's clock passes the IP's clock path (eight delay gates, 2.4 to 3.4 ns over
# the corners in the cal bench) and the comparator decides in 2.35 ns at tt and 1.83 ns at
# ss_cold at 0.5 mV (benches/comp.sp), at least 1 ns in all at the fastest; a 12 ns budget at
# the input, and the SAR takes dec on the falling edge
set_input_delay -max 12.0 -clock clk [get_ports dec]
set_input_delay -min 1.0 -clock clk [get_ports dec]
set_input_transition 0.5 [get_ports dec]

# rst_n from the bench, released 1 ns after a rising edge through 1 kohm
set_input_delay -max 5.0 -clock clk [get_ports rst_n]
set_input_delay -min 1.0 -clock clk [get_ports rst_n]

# outputs drive the kit buffers in front of the DAC switches and the comparator's clock gate
set_output_delay 5.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
