* lawtune free ring-down at the lowest (coarse 0, code 0), middle and highest (coarse 1, code 63) settings
.param code=32
.param slice=1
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

* kick: 100 mV differential for 10 ns through 500 ohm a side
vkick kick 0 pulse(0 0.1 20n 1n 1n 8n 1)
vcm icm 0 {vin_cm}
esp sp icm kick 0 0.5
esn sn icm kick 0 -0.5
rsp sp inp 500
rsn sn inn 500

.control
set wr_singlescale
set wr_vecnames
* middle: the top of range L, the bottom of range H and the reset setting; k = 100 coarse + code
foreach k 0 63 100 132 163
  let s = floor($k / 100)
  let c = $k - 100 * s
  set slice_now = "$&s"
  set code_now = "$&c"
  alterparam slice = $slice_now
  alterparam code = $code_now
  reset
  tran 0.2n 1.5u 0 0.5n
  let vbp = v(bpp) - v(bpn)
  wrdata ring_setting$k vbp
end
.endc
.end
