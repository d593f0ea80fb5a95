* lawtune bench fixture: the analog blocks at the setting in params slice (coarse bit) and code, loaded by the next stage

* the half-LSB cell on and calibration mode off, as after the calibration; a deck may alterparam them
.param half=1
.param cal_mode=0

* supplies and bias
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ibias vdd ibias 10u

* code, half cell, calibration mode and slice from the logic supply through driver resistance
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
vhalf hs 0 {vddd*half}
rhalf hs half 100
vcalh chs 0 {vddd*cal_mode}
rcalh chs calh 100
vcalhb cbs 0 {vddd*(1-cal_mode)}
rcalhb cbs calhb 100
vslice ks 0 {vddd*slice}
rslice ks slice 100

* the IP's analog blocks
xbias ibias ibdac slice vcm vdd 0 lawtune_bias
* start-up boost off (boost_n high), as after the reset's release
xdac code0 code1 code2 code3 code4 code5 half vdd ibdac itail_in itail1 itail2 vdd 0 lawtune_dac
xcore inp inn bpp bpn lpp lpn itail_in itail1 itail2 vcm calh calhb slice vdd 0 lawtune_core

* next stage: the comparator, and 0.5 pF a side
* Idle (clock low, en low) unless a deck sets comp_on: then clocked and enabled as in the search,
* its clock crossing half of vddd comp_clock_delay after each rising zero crossing of a
* 20 MHz tone that starts at t = 0, from 50 ns on. A deck that clocks it sets comp_clock_delay
* from its own run of the clock path (the model bench does); the default is that delay at tt.
.param comp_on=0
.param comp_clock_delay=3.4e-9
vcompclk comp_clk_source 0 pulse(0 {vddd*comp_on} {50e-9+comp_clock_delay-0.1e-9} 0.2n 0.2n 24.8n 50n)
rcompclk comp_clk_source comp_clk 100
vcompen comp_en_source 0 {vddd*comp_on}
rcompen comp_en_source comp_en 100
xcomp comp_clk comp_en bpp bpn dec decb vdd 0 lawtune_comp
cnp bpp 0 0.5p
cnn bpn 0 0.5p
