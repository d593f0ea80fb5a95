* lawtune CM loops of BP and LP at the lowest (coarse 0, code 0) and highest (coarse 1, code 63) settings
.param code=0
.param slice=0
.param inject_bp=1
.param inject_lp=0
.param vin_cm=1.2

.include benches/analog_fixture.inc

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
