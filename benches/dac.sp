* lawtune_dac bench: currents over code, DNL, output ratios and compliance
.param vsup=1.8
.temp 27
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include ../../ip/lawtune_dac.spice

vvdd vdd 0 {vsup}
vvddd vddd 0 {vsup}

* binary count 0..63 with half off, then again with half on, 1 us a code
vbit0 code0_source 0 pulse(0 {vsup} 1u 0.1n 0.1n 0.9999u 2u)
vbit1 code1_source 0 pulse(0 {vsup} 2u 0.1n 0.1n 1.9999u 4u)
vbit2 code2_source 0 pulse(0 {vsup} 4u 0.1n 0.1n 3.9999u 8u)
vbit3 code3_source 0 pulse(0 {vsup} 8u 0.1n 0.1n 7.9999u 16u)
vbit4 code4_source 0 pulse(0 {vsup} 16u 0.1n 0.1n 15.9999u 32u)
vbit5 code5_source 0 pulse(0 {vsup} 32u 0.1n 0.1n 31.9999u 64u)
vhalf half_source 0 pwl(0 0 64u 0 64.0001u {vsup})
rbit0 code0_source code0 100
rbit1 code1_source code1 100
rbit2 code2_source code2 100
rbit3 code3_source code3 100
rbit4 code4_source code4 100
rbit5 code5_source code5 100
rhalf half_source half 100

* DAC into copies of the core's tail diodes (XMD1, XMD2, XMDI), fed 15 uA (the bias block gives 15.7 uA in
* range L at tt, 27 C, and moves it with temperature)
ibdac vdd ibdac 15u
xdac code0 code1 code2 code3 code4 code5 half vdd ibdac itail_in itail1 itail2 vdd 0 lawtune_dac
vsense1 itail1 load1 0
vsense2 itail2 load2 0
vsense_in itail_in load_in 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 W=54 L=1 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 W=42 L=1 nf=7 ad=6.96 as=6.96 pd=50.32 ps=50.32
xload_in load_in load_in 0 0 sky130_fd_pr__nfet_01v8 W=5.4 L=1 nf=3 ad=1.044 as=1.044 pd=8.36 ps=8.36

* compliance copies: outputs held at 0.6 V and at 1.0 V
ibdac_low vdd ibdac_low 15u
xdac_low code0 code1 code2 code3 code4 code5 half vdd ibdac_low in_low itail1_low two_low vdd 0 lawtune_dac
vlow1 itail1_low 0 0.6
vlow2 two_low 0 0.6
vlow_in in_low 0 0.6
ibdac_high vdd ibdac_high 15u
xdac_high code0 code1 code2 code3 code4 code5 half vdd ibdac_high in_high itail1_high two_high vdd 0 lawtune_dac
vhigh1 itail1_high 0 1.0
vhigh2 two_high 0 1.0
vhigh_in in_high 0 1.0

.control
set num_threads=1
save vsense1#branch vsense2#branch vsense_in#branch vlow1#branch vhigh1#branch vvdd#branch load1 xdac.sum
echo corner = tt
let supplies = vector(2)
foreach supply 1.8 1.7
  alter vvdd dc = $supply
  alter vvddd dc = $supply
  tran 10n 128u 0 50n
  let tag = floor(10*$supply + 0.5)

  * each code read over the last 0.2 us of its 1 us slot
  let current1 = vector(128)
  let current2 = vector(128)
  let current_in = vector(128)
  let compliance = vector(128)
  let index = 0
  while index < 128
    let start = index*1u + 0.75u
    let stop = index*1u + 0.95u
    meas tran level1 avg vsense1#branch from=$&start to=$&stop
    meas tran level2 avg vsense2#branch from=$&start to=$&stop
    meas tran level_in avg vsense_in#branch from=$&start to=$&stop
    meas tran level_low avg vlow1#branch from=$&start to=$&stop
    meas tran level_high avg vhigh1#branch from=$&start to=$&stop
    let current1[index] = 1e6*level1
    let current2[index] = 1e6*level2
    let current_in[index] = 1e6*level_in
    let compliance[index] = 100*(level_high - level_low)/level1
    let index = index + 1
  end

  let c0 = current1[0]
  let c1 = current1[1]
  let c31 = current1[31]
  let c32 = current1[32]
  let c63 = current1[63]
  let c32h = current1[96]
  let c0h = current1[64]
  let c63h = current1[127]
  echo itail1_code0_ua_$&tag = $&c0
  echo itail1_code1_ua_$&tag = $&c1
  echo itail1_code31_ua_$&tag = $&c31
  echo itail1_code32_ua_$&tag = $&c32
  echo itail1_code63_ua_$&tag = $&c63
  echo itail1_code0_half_ua_$&tag = $&c0h
  echo itail1_code32_half_ua_$&tag = $&c32h
  echo itail1_code63_half_ua_$&tag = $&c63h
  let i2 = current2[96]
  let iin = current_in[96]
  echo itail2_reset_ua_$&tag = $&i2
  echo itail_in_reset_ua_$&tag = $&iin

  * DNL over 0..63 with half off; the half step against LSB/2 at code 32
  let lsb = (c63 - c0)/63
  let steps = current1[1,63] - current1[0,62]
  let dnl = steps/lsb - 1
  let dnl_worst = vecmax(abs(dnl))
  let half_step = (c32h - c32)/lsb
  echo lsb_ua_$&tag = $&lsb
  echo dnl_worst_lsb_$&tag = $&dnl_worst
  echo half_step_lsb_$&tag = $&half_step

  * output ratios against 20 : 15 : 2, worst over every code
  let ratio2 = 100*(current2/current1/0.75 - 1)
  let ratio_in = 100*(current_in/current1/0.1 - 1)
  let ratio2_reset = ratio2[96]
  let ratio_in_reset = ratio_in[96]
  let ratio2_worst = vecmax(abs(ratio2))
  let ratio_in_worst = vecmax(abs(ratio_in))
  echo ratio_itail2_err_pct_$&tag = $&ratio2_reset
  echo ratio_itail_in_err_pct_$&tag = $&ratio_in_reset
  echo ratio_itail2_err_worst_pct_$&tag = $&ratio2_worst
  echo ratio_itail_in_err_worst_pct_$&tag = $&ratio_in_worst

  * itail1 from 0.6 V to 1.0 V, worst over every code
  let compliance_worst = vecmax(abs(compliance))
  echo compliance_0v6_1v0_worst_pct_$&tag = $&compliance_worst

  * own current: the summed cells (= PMOS diode) plus the input diode, at the reset code
  meas tran sum_low avg v(xdac.sum) from=96.75u to=96.95u
  echo sum_node_v_$&tag = $&sum_low
end
.endc
.end
