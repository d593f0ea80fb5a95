* lawtune free ring-down at the lowest (coarse 0, code 0), middle and highest (coarse 1, code 63) settings
.param code=32
.param slice=1
.param vin_cm=1.2

.include benches/analog_fixture.inc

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
