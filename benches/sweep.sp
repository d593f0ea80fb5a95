* lawtune fc, Q and gain at every coarse setting and code, .ac with half on
.param code=32
.param slice=0
.param vin_cm=1.2

.include benches/analog_fixture.inc

* differential input through 500 ohm a side
vac dp 0 dc 0 ac 1
vcm icm 0 {vin_cm}
esp sp icm dp 0 0.5
esn sn icm dp 0 -0.5
rsp sp inp 500
rsn sn inn 500

.control
set wr_singlescale
set wr_vecnames
foreach s 0 1
  alterparam slice = $s
  let c = 0
  while c lt 64
    set code_now = "$&c"
    let k = 100 * $s + c
    set setting = "$&k"
    alterparam code = $code_now
    reset
    ac dec 400 5e6 60e6
    let vbp = v(bpp) - v(bpn)
    wrdata sweep_setting$setting vbp
    let c = c + 1
  end
end
.endc
.end
