* lawtune operating margins and integrator gains at one setting, from a transient
* The setting is the reset one unless given: signoff sim CONFIG optable --at slice=0 --at code=29
.param code=32
.param slice=1
.param vin_cm=1.2

.include benches/analog_fixture.inc

* input at its common mode through 500 ohm a side
vcm icm 0 {vin_cm}
rsp icm inp 500
rsn icm inn 500

.control
tran 1n 2u 0 5n
let margin = 1000 * (abs(@m.xcore.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmt1.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_tail_gm1_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xmt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmt2.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_tail_gm2_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xmtb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmtb.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_tail_ginb_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xmta1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmta1.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_tail_gina_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xm1p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xm1p.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_pair_gm1_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xm2p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xm2p.msky130_fd_pr__nfet_01v8[vdsat]))
echo margin_pair_gm2_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xmf1p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmf1p.msky130_fd_pr__pfet_01v8[vdsat]))
echo margin_load_gm1_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xmf2p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmf2p.msky130_fd_pr__pfet_01v8[vdsat]))
echo margin_load_gm2_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xmfip.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmfip.msky130_fd_pr__pfet_01v8[vdsat]))
echo margin_load_gmin_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xmc1p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmc1p.msky130_fd_pr__pfet_01v8[vdsat]))
echo margin_cmfb_gm1_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xmc2p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmc2p.msky130_fd_pr__pfet_01v8[vdsat]))
echo margin_cmfb_gm2_mv = $&margin
let margin = 1000 * (abs(@m.xcore.xmcip.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmcip.msky130_fd_pr__pfet_01v8[vdsat]))
echo margin_cmfb_gmin_mv = $&margin
let gain_lp = (@m.xcore.xm1p.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xm1sp.msky130_fd_pr__nfet_01v8[gm]) / (@m.xcore.xm1p.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xm1sp.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmf1p.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xmc1p.msky130_fd_pr__pfet_01v8[gds])
let gain_bp = (@m.xcore.xm2p.msky130_fd_pr__nfet_01v8[gm] + @m.xcore.xm2sp.msky130_fd_pr__nfet_01v8[gm]) / (@m.xcore.xm2p.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xm2sp.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmf2p.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xmc2p.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xmfip.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xmcip.msky130_fd_pr__pfet_01v8[gds] + @m.xcore.xmg1n.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmg2n.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmbp.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmg1sn.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmg2sn.msky130_fd_pr__nfet_01v8[gds] + @m.xcore.xmbsp.msky130_fd_pr__nfet_01v8[gds])
echo integrator_gain_lp = $&gain_lp
echo integrator_gain_bp = $&gain_bp
let last = length(v(bpp)) - 1
let cm_bp = (v(bpp)[last] + v(bpn)[last]) / 2
let cm_lp = (v(lpp)[last] + v(lpn)[last]) / 2
echo cm_bp_v = $&cm_bp
echo cm_lp_v = $&cm_lp
.endc
.end
