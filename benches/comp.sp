* lawtune_comp bench: offset, delay, power, kickback, input capacitance, preamplifier lag
.param vsup=1.8
.temp 27
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../ip/lawtune_comp.spice

* supplies
vvdd vdd 0 {vsup}
vvddd vddd 0 {vsup}

* clock, 20 MHz, rising edges at 25 ns + k 50 ns
vclk clk_source 0 pulse(0 {vsup} 25n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 200

* inputs around vcm = 2/3 vdd: ramp -6..+6 mV over 12 us, then +-1 mV and +-0.5 mV steps
vcm cm 0 {2*vsup/3}
vinp source_p cm dc 0 ac 1 pwl(0 -3m 0.1u -3m 12.1u 3m 12.205u 3m 12.2055u 0.5m
+ 12.255u 0.5m 12.2555u -0.5m 12.305u -0.5m 12.3055u 0.5m 12.355u 0.5m 12.3555u -0.5m
+ 12.405u -0.5m 12.4055u 0.25m 12.455u 0.25m 12.4555u -0.25m 12.505u -0.25m 12.5055u 0.25m
+ 12.555u 0.25m 12.5555u -0.25m)
vinn source_n cm dc 0 pwl(0 3m 0.1u 3m 12.1u -3m 12.205u -3m 12.2055u -0.5m
+ 12.255u -0.5m 12.2555u 0.5m 12.305u 0.5m 12.3055u -0.5m 12.355u -0.5m 12.3555u 0.5m
+ 12.405u 0.5m 12.4055u -0.25m 12.455u -0.25m 12.4555u 0.25m 12.505u 0.25m 12.5055u -0.25m
+ 12.555u -0.25m 12.5555u 0.25m)
rinp source_p inp 1k
rinn source_n inn 1k

* enable from a kit buffer, as in calibration
ven en_source 0 {vsup}
xenbuf en_source 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

xcomp clk en inp inn dec decb vdd 0 lawtune_comp

* SAR inputs on vddd
xload_dec dec 0 0 vddd vddd dec_buffered sky130_fd_sc_hd__buf_1
xload_decb decb 0 0 vddd vddd decb_buffered sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save clk dec decb inp inn source_p source_n vdd vvdd#branch xcomp.pre_p xcomp.pre_n
echo corner = tt
tran 0.02n 12.6u 0 0.2n
let vsup = vecmax(v(vdd))
set supply = "$&vsup"
let half = vsup/2
echo vdd = $&vsup

* offset: first decision for inp above inn on the rising ramp
* dec can glitch high for < 1 ns while both outputs dip, so the switch is the
* first rise after its last fall (from 0.3 us when there is none: a failed
* meas keeps the value set here)
let t_last_fall = 0.3u
meas tran t_last_fall when v(dec)=$&half fall=last from=0.3u to=12.2u
meas tran t_switch when v(dec)=$&half rise=1 from=$&t_last_fall to=12.2u
let edge_time = floor((t_switch - 25n)/50n)*50n + 25n
let offset_mv = -6 + (edge_time - 0.1u)*1e6
echo offset_mv = $&offset_mv

* clock to dec
meas tran delay_fall_1mv trig v(clk) val=$&half rise=1 td=12.27u targ v(dec) val=$&half fall=1 td=12.27u
meas tran delay_rise_1mv trig v(clk) val=$&half rise=1 td=12.32u targ v(dec) val=$&half rise=1 td=12.32u
meas tran delay_rise_halfmv trig v(clk) val=$&half rise=1 td=12.42u targ v(dec) val=$&half rise=1 td=12.42u
meas tran delay_fall_halfmv trig v(clk) val=$&half rise=1 td=12.47u targ v(dec) val=$&half fall=1 td=12.47u
let delay_1mv_ns = 1e9*max(delay_fall_1mv, delay_rise_1mv)
let delay_halfmv_ns = 1e9*max(delay_fall_halfmv, delay_rise_halfmv)
echo delay_1mv_ns = $&delay_1mv_ns
echo delay_halfmv_ns = $&delay_halfmv_ns

* supply power over the ramp and over toggling decisions
meas tran supply_ramp avg vvdd#branch from=1.025u to=12.025u
meas tran supply_toggle avg vvdd#branch from=12.225u to=12.575u
let power_uw = -1e6*vsup*supply_ramp
let power_toggle_uw = -1e6*vsup*supply_toggle
echo power_uw = $&power_uw
echo power_toggle_uw = $&power_toggle_uw

* kickback seen at the inputs behind 1 kohm
let kick_p = v(inp) - v(source_p)
let kick_diff = kick_p - v(inn) + v(source_n)
meas tran kick_p_max max kick_p from=1u to=12u
meas tran kick_p_min min kick_p from=1u to=12u
meas tran kick_diff_max max kick_diff from=1u to=12u
meas tran kick_diff_min min kick_diff from=1u to=12u
let kickback_mv = 1e3*max(kick_p_max, -kick_p_min)
let kickback_diff_mv = 1e3*max(kick_diff_max, -kick_diff_min)
echo kickback_mv = $&kickback_mv
echo kickback_diff_mv = $&kickback_diff_mv

* idle: clock held low and en low
alter @vclk[pulse] = [ 0 0 25n 0.2n 0.2n 24.8n 50n ]
alter ven = 0
tran 0.1n 1u
meas tran supply_idle avg vvdd#branch from=0.5u to=1u
let idle_na = -1e9*supply_idle
echo idle_na = $&idle_na

* input capacitance with en low, in reset (clk low) and after a decision (clk high)
ac lin 1 20meg 20meg
let cin_off_ff = 1e15*imag((1 - v(inp))/1k/v(inp))/(2*pi*20e6)
echo cin_off_ff = $&cin_off_ff
alter ven = $supply
ac lin 1 20meg 20meg
let cin_reset_ff = 1e15*imag((1 - v(inp))/1k/v(inp))/(2*pi*20e6)
echo cin_reset_ff = $&cin_reset_ff

* preamplifier lag at 20 MHz: it samples the input this much early
let pre_gain = (v(xcomp.pre_p) - v(xcomp.pre_n))/(v(inp) - v(inn))
let pre_gain_mag = mag(pre_gain)
let pre_lag_deg = -180/pi*ph(pre_gain)
let pre_lag_ns = 1e9*pre_lag_deg/360/20e6
echo pre_gain = $&pre_gain_mag
echo pre_lag_deg = $&pre_lag_deg
echo pre_lag_ns = $&pre_lag_ns
alter @vclk[pulse] = [ $supply $supply 25n 0.2n 0.2n 24.8n 50n ]
ac lin 1 20meg 20meg
let cin_decided_ff = 1e15*imag((1 - v(inp))/1k/v(inp))/(2*pi*20e6)
echo cin_decided_ff = $&cin_decided_ff
.endc
.end
