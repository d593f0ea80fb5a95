* lawtune operating margins and integrator gains at codes 0, 32 and 63, from a transient
.param code=32
.param vin_cm=1.2

* supplies and bias
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias vdd ibias 10u

* code from the logic supply through driver resistance
vb0 b0 0 {vddd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vddd*(floor(code/32)-2*floor(code/64))}
rb0 b0 code0 100
rb1 b1 code1 100
rb2 b2 code2 100
rb3 b3 code3 100
rb4 b4 code4 100
rb5 b5 code5 100
vhalf hs 0 {vddd}
rhalf hs half 100
vcalh chs 0 0
rcalh chs calh 100
vcalhb cbs 0 {vddd}
rcalhb cbs calhb 100

* input at its common mode through 500 ohm a side
vcm icm 0 {vin_cm}
rsp icm inp 500
rsn icm inn 500

* the IP's analog blocks
xbias ibias ibdac vcm vdd 0 lawtune_bias
xdac code0 code1 code2 code3 code4 code5 half ibdac itail_in itail1 itail2 vdd 0 lawtune_dac
xcore inp inn bpp bpn lpp lpn itail_in itail1 itail2 vcm calh calhb vdd 0 lawtune_core

* next stage: the comparator with its clock gated off, and 0.5 pF a side
xcomp 0 bpp bpn dec decb vdd 0 lawtune_comp
cnp bpp 0 0.5p
cnn bpn 0 0.5p

.control
foreach c 0 32 63
  alterparam code = $c
  reset
  tran 1n 2u 0 5n
  let margin = 1000 * (abs(@m.xcore.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmt1.msky130_fd_pr__nfet_01v8[vdsat]))
  echo margin_tail_gm1_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xmt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmt2.msky130_fd_pr__nfet_01v8[vdsat]))
  echo margin_tail_gm2_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xmtb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmtb.msky130_fd_pr__nfet_01v8[vdsat]))
  echo margin_tail_ginb_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xmta1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmta1.msky130_fd_pr__nfet_01v8[vdsat]))
  echo margin_tail_gina_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xm1p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xm1p.msky130_fd_pr__nfet_01v8[vdsat]))
  echo margin_pair_gm1_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xm2p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xm2p.msky130_fd_pr__nfet_01v8[vdsat]))
  echo margin_pair_gm2_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xmf1p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmf1p.msky130_fd_pr__pfet_01v8[vdsat]))
  echo margin_load_gm1_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xmf2p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmf2p.msky130_fd_pr__pfet_01v8[vdsat]))
  echo margin_load_gm2_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xmfip.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmfip.msky130_fd_pr__pfet_01v8[vdsat]))
  echo margin_load_gmin_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xmc1p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmc1p.msky130_fd_pr__pfet_01v8[vdsat]))
  echo margin_cmfb_gm1_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xmc2p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmc2p.msky130_fd_pr__pfet_01v8[vdsat]))
  echo margin_cmfb_gm2_mv_code$c = $&margin
  let margin = 1000 * (abs(@m.xcore.xmcip.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmcip.msky130_fd_pr__pfet_01v8[vdsat]))
  echo margin_cmfb_gmin_mv_code$c = $&margin
  let gain_lp = @m.xcore.xm1p.msky130_fd_pr__nfet_01v8[gm] / (@m.xcore.xm1p.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmf1p.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xmc1p.msky130_fd_pr__pfet_01v8[gds])
  let gain_bp = @m.xcore.xm2p.msky130_fd_pr__nfet_01v8[gm] / (@m.xcore.xm2p.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmf2p.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xmc2p.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xmfip.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xmcip.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xmg1n.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmg2n.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmbp.msky130_fd_pr__nfet_01v8[gds])
  echo integrator_gain_lp_code$c = $&gain_lp
  echo integrator_gain_bp_code$c = $&gain_bp
  let last = length(v(bpp)) - 1
  let cm_bp = (v(bpp)[last] + v(bpn)[last]) / 2
  let cm_lp = (v(lpp)[last] + v(lpn)[last]) / 2
  echo cm_bp_v_code$c = $&cm_bp
  echo cm_lp_v_code$c = $&cm_lp
end
.endc
.end
