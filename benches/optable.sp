* lawtune operating margins and integrator gains at codes 0, 32 and 63, from a transient
.param code=32
.param vin_cm=1.2

.include benches/analog_fixture.inc

* input at its common mode through 500 ohm a side
vcm icm 0 {vin_cm}
rsp icm inp 500
rsn icm inn 500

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
