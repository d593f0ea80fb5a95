* lawtune free ring-down at codes 0, 32 and 63
.param code=32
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
foreach c 0 32 63
  alterparam code = $c
  reset
  tran 0.2n 1.5u 0 0.5n
  let vbp = v(bpp) - v(bpn)
  wrdata ring_code$c vbp
end
.endc
.end
