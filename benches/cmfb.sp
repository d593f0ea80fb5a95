* lawtune CM loops of BP and LP at codes 0 and 63
.param code=0
.param inject_bp=1
.param inject_lp=0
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

* CM current injection, ac only
ijbp 0 bpp dc 0 ac {inject_bp}
ijbn 0 bpn dc 0 ac {inject_bp}
ijlp 0 lpp dc 0 ac {inject_lp}
ijln 0 lpn dc 0 ac {inject_lp}

* the IP's analog blocks
xbias ibias ibdac vcm vdd 0 lawtune_bias
xdac code0 code1 code2 code3 code4 code5 half ibdac itail_in itail1 itail2 vdd 0 lawtune_dac
xcore inp inn bpp bpn lpp lpn itail_in itail1 itail2 vcm calh calhb vdd 0 lawtune_core

* next stage: the comparator with its clock gated off, and 0.5 pF a side
xcomp 0 bpp bpn dec decb vdd 0 lawtune_comp
cnp bpp 0 0.5p
cnn bpn 0 0.5p

.control
set wr_singlescale
set wr_vecnames
foreach c 0 63
  alterparam code = $c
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
