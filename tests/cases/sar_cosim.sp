lawtune_sar logic test: d_cosim library against an ideal code >= target comparator

.param target = 21
.param toggle = 0
.param vdd = 1.8

* 20 MHz clock: rising at 10 ns + k 50 ns, falling at 35 ns + k 50 ns, 2 ns edges
vclk clk_a 0 pulse(0 {vdd} 9n 2n 2n 23n 50n)

* rst_n: release at 200 ns, reset after done (9000-9200 ns), reset mid-search (12200-12400 ns)
* Every edge sits mid-way between clock edges, away from either.
vrst rstn_a 0 pwl(0 0 199n 0 201n {vdd}
+ 8999n {vdd} 9001n 0 9199n 0 9201n {vdd}
+ 12199n {vdd} 12201n 0 12399n 0 12401n {vdd})

* analog to digital at mid-supply, 1 ns bridge delay
ain [clk_a rstn_a] [clk rst_n] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* calibration logic under test, MSB-first port order
asar [dec rst_n clk] [done cal_en half c5 c4 c3 c2 c1 c0] lawtune_sar
.model lawtune_sar d_cosim simulation="build/cosim/lawtune_sar_cosim.so" delay=1n

* comparator stand-in: code value as a voltage, 1 V per LSB
aout [c5 c4 c3 c2 c1 c0] [b5 b4 b3 b2 b1 b0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
bvalue value 0 v = 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0) + {64*toggle}*v(phase_a)
acmp [value] [above] threshold
.model threshold adc_bridge(in_low={target-0.5} in_high={target-0.5} rise_delay=1n fall_delay=1n)

* toggle = 1 pushes the value above any target on every other cycle
adivide phase_n clk null null phase phase_n divider
.model divider d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
aphase [phase] [phase_a] to_analog

* The real comparator's SR latch changes just after the rising clock edge: 3 ns here.
alatch above clk null null dec null latch
.model latch d_dff(clk_delay=3n set_delay=1n reset_delay=1n ic=0)

.control
set num_threads=1
save value
tran 0.25n 21u
eprvcd clk rst_n dec done cal_en half c5 c4 c3 c2 c1 c0 > sar_cosim.vcd
.endc

.end
