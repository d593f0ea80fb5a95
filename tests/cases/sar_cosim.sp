lawtune_sar logic test: d_cosim library against an ideal comparator on code + coarse_step x coarse

.param target = 21
.param toggle = 0
.param coarse_step = 40
.param vdd = 1.8

* 20 MHz clock: rising at 10 ns + k 50 ns, falling at 35 ns + k 50 ns, 2 ns edges
vclk clk_a 0 pulse(0 {vdd} 9n 2n 2n 23n 50n)

* rst_n: release at 200 ns, reset after done (10000-10200 ns), reset mid-search
* (15200-15400 ns, after the coarse and two code decisions). Every edge sits between
* clock edges, away from either.
vrst rstn_a 0 pwl(0 0 199n 0 201n {vdd}
+ 9999n {vdd} 10001n 0 10199n 0 10201n {vdd}
+ 15199n {vdd} 15201n 0 15399n 0 15401n {vdd})

* analog to digital at mid-supply, 1 ns bridge delay
ain [clk_a rstn_a] [clk rst_n] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* calibration logic under test, MSB-first port order
asar [dec rst_n clk] [done cal_en half coarse c5 c4 c3 c2 c1 c0] lawtune_sar
.model lawtune_sar d_cosim simulation="build/cosim/lawtune_sar_cosim.so" delay=1n

* Comparator stand-in: code value plus coarse_step in range H, 1 V per LSB. With a step
* of 40 the ranges overlap as in the design (range L at 56 lies above range H at 8).
aout [coarse c5 c4 c3 c2 c1 c0] [bh b5 b4 b3 b2 b1 b0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
bvalue value 0 v = {coarse_step}*v(bh) + 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0) + {256*toggle}*v(phase_a)
acmp [value] [above] threshold
.model threshold adc_bridge(in_low={target-0.5} in_high={target-0.5} rise_delay=1n fall_delay=1n)

* toggle = 1 pushes the value above any target up to 255 on every other cycle
adivide phase_n clk null null phase phase_n divider
.model divider d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
aphase [phase] [phase_a] to_analog

* The real comparator's SR latch changes just after the rising clock edge: 3 ns here.
alatch above clk null null dec null latch
.model latch d_dff(clk_delay=3n set_delay=1n reset_delay=1n ic=0)

.control
set num_threads=1
save value
tran 0.25n 25.5u
eprvcd clk rst_n dec done cal_en half coarse c5 c4 c3 c2 c1 c0 > sar_cosim.vcd
.endc

.end
