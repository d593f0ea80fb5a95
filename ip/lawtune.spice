* lawtune: the whole IP, analog blocks, kit cells on vddd and the SAR co-simulated
* The deck includes the kit's sky130_fd_sc_hd SPICE library and defines the d_cosim model
* lawtune_sar_model (build/cosim/lawtune_sar_cosim.so). The benches include the kit cells as laid
* out (build/kitcells, make kitcells): the kit's cell netlists carry no junction areas or wiring.

.subckt lawtune inp inn bpp bpn clk rst_n ibias done vdd vddd vss

* analog blocks
xbias ibias ibdac slice vcm vdd vss lawtune_bias
xdac code0 code1 code2 code3 code4 code5 half boost_n ibdac itail_in itail1 itail2 vdd vss lawtune_dac
xcore inp inn bpp bpn lpp lpn itail_in itail1 itail2 vcm calh calhb slice vdd vss lawtune_core
xcomp gclk cal_en_buf bpp bpn dec decb vdd vss lawtune_comp

* clock buffer, delay and gate
* The five delay gates (the comparator's clock about 3.4 ns after the tone's crossing at tt, 2.4 to
* 3.4 ns over the corners, with the kit cells as laid out) make it sample later: a late sample locks
* low, which offsets the comparator's own early sample (about 1.7 ns before its clock's edge, its
* preamplifier's lag), the input path's lag, the loop's compression at the calibration amplitude and
* the half cell (the cal bench prints each share). Each gate adds about 0.59 ns at tt as laid out
* (0.38 ns in the kit's netlist, which has no junctions or wiring): the count is set on the layout.
xclkbuf clk vss vss vddd vddd clkb sky130_fd_sc_hd__clkbuf_4
xdly1 clkb vss vss vddd vddd clkd1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2 clkd1 vss vss vddd vddd clkd2 sky130_fd_sc_hd__dlygate4sd3_1
xdly3 clkd2 vss vss vddd vddd clkd3 sky130_fd_sc_hd__dlygate4sd3_1
xdly4 clkd3 vss vss vddd vddd clkd4 sky130_fd_sc_hd__dlygate4sd3_1
xdly5 clkd4 vss vss vddd vddd clkd5 sky130_fd_sc_hd__dlygate4sd3_1
xgate clkd5 cal_en_buf vss vss vddd vddd gclk sky130_fd_sc_hd__dlclkp_1

* logic boundary
* Bridges switch at 0.85 V with 10 ps: the kit cells around them give the real edges and delays.
.model lawtune_to_logic adc_bridge(in_low=0.85 in_high=0.85 rise_delay=10p fall_delay=10p)
.model lawtune_to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
ain [clkb rst_n dec] [clk_d rst_d dec_d] lawtune_to_logic
asar [dec_d rst_d clk_d]
+ [done_d cal_en_d half_d coarse_d code5_d code4_d code3_d code2_d code1_d code0_d] lawtune_sar_model
aout [done_d cal_en_d half_d coarse_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done_l cal_en_l half_l coarse_l code5_l code4_l code3_l code2_l code1_l code0_l] lawtune_to_analog

* drivers on vddd
xdcode0 code0_l vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xdcode1 code1_l vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xdcode2 code2_l vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xdcode3 code3_l vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xdcode4 code4_l vss vss vddd vddd code4 sky130_fd_sc_hd__buf_2
xdcode5 code5_l vss vss vddd vddd code5 sky130_fd_sc_hd__buf_2
xdhalf half_l vss vss vddd vddd half sky130_fd_sc_hd__buf_2
xdslice coarse_l vss vss vddd vddd slice sky130_fd_sc_hd__buf_2
xdcal cal_en_l vss vss vddd vddd cal_en_buf sky130_fd_sc_hd__buf_2
xdcalh cal_en_buf vss vss vddd vddd calh sky130_fd_sc_hd__buf_2
xdcalhb cal_en_buf vss vss vddd vddd calhb sky130_fd_sc_hd__inv_2
xddone done_l vss vss vddd vddd done sky130_fd_sc_hd__buf_2

* start-up boost of GmIn's reference while rst_n is low (ip/lawtune_dac.spice)
xdboost rst_n vss vss vddd vddd boost_n sky130_fd_sc_hd__buf_2

* wire estimates
cwclk gclk vss 15f
cwdec dec vss 5f
.ends lawtune
