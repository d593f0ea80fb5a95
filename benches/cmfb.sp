* lawtune CM loops of BP and LP at the lowest (coarse 0, code 0) and highest (coarse 1, code 63) settings
.param code=0
.param slice=0
.param inject_bp=1
.param inject_lp=0
.param vin_cm=1.2

.include benches/analog_fixture.inc

* the common modes start at vcm, the tail diodes conducting and the pairs' sources a gate-source drop below
* vcm, so that each operating point converges as a DC solution by Newton's method at every corner (from 0 V
* the CM loops start in the rail state: ring's fell through to ngspice's transient operating point at
* ss_cold, and both needed gmin or source stepping at the corners run). At ff_hot's top codes the solution
* found is the equilibrium near vcm, which is unstable there (the CM impedance is negative at DC): the
* common mode is lost at those settings (notes/cm-top-codes-unstable.md)
.nodeset v(bpp)={2*vdd/3} v(bpn)={2*vdd/3} v(lpp)={2*vdd/3} v(lpn)={2*vdd/3}
.nodeset v(itail1)=0.65 v(itail2)=0.65 v(itail_in)=0.65
.nodeset v(xcore.s1)={2*vdd/3-0.8} v(xcore.s2)={2*vdd/3-0.8} v(xcore.sib)={2*vdd/3-0.8}
.nodeset v(xcore.sia1)={2*vdd/3-0.8} v(xcore.sia2)={2*vdd/3-0.8}

* input at its common mode through 500 ohm a side
vcm icm 0 {vin_cm}
rsp icm inp 500
rsn icm inn 500

* CM current injection, ac only
ijbp 0 bpp dc 0 ac {inject_bp}
ijbn 0 bpn dc 0 ac {inject_bp}
ijlp 0 lpp dc 0 ac {inject_lp}
ijln 0 lpn dc 0 ac {inject_lp}

.control
set wr_singlescale
set wr_vecnames
foreach c 0 63
  alterparam code = $c
  let s = $c / 63
  set slice_now = "$&s"
  alterparam slice = $slice_now
  alterparam inject_bp = 1
  alterparam inject_lp = 0
  reset
  ac dec 40 1e4 2e9
  let zcm = (v(bpp) + v(bpn)) / 2
  wrdata cm_bp_code$c zcm
  alterparam inject_bp = 0
  alterparam inject_lp = 1
  reset
  ac dec 40 1e4 2e9
  let zcm = (v(lpp) + v(lpn)) / 2
  wrdata cm_lp_code$c zcm
end
.endc
.end
