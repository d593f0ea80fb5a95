"""Calibration bench: the whole IP calibrates itself, then .ac, .noise and two tones at the found code."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lawtune_measure as measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COSIM = os.path.join(ROOT, "build", "cosim", "lawtune_sar_cosim.so")
STD_CELLS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

F_TONE = 20e6
T_RELEASE = 200e-9
T_CAL_END = 9.6e-6
T_TWO_TONE = 3.5e-6
T_TWO_TONE_START = 1.5e-6
LOGIC_THRESHOLD = 0.85

# .ac of BP at the code held, written to NAME.dat
AC_HELD = """reset
ac dec 400 5e6 60e6
let vbp = v(bpp) - v(bpn)
wrdata {name}.dat vbp"""
SETTLE_FIRST = 36
VOTES = 8

DECK = """* lawtune calibration at one corner
.include {header}
.include {netlist}
.include {cells}
.include {root}/ip/lawtune.spice
.model lawtune_sar_model d_cosim simulation="{cosim}"

.param t_release={t_release}
.param powered=0
.param a_cal=0.1
.param a_tone=0
.param force=0
.param code_held=32
.param cal_mode=0

* supplies ramp in 100 ns; the analyses after the calibration start powered
vdd vdd 0 pwl(0 {{vdd*powered}} 100n {{vdd}})
vddd vddd 0 pwl(0 {{vddd*powered}} 100n {{vddd}})
ibias vdd ibias 10u

* 200 mVpp tone, or two tones of 25 mVpp, through 500 ohm a side at 1.2 V
vtone d1 0 dc 0 ac 1 sin(0 {{a_cal}} {f_tone})
vlow d2 d1 sin(0 {{a_tone}} 19.5e6)
vhigh dp d2 sin(0 {{a_tone}} 20.5e6)
vcm icm 0 1.2
esp sp icm dp 0 0.5
esn sn icm dp 0 -0.5
rsp sp inp 500
rsn sn inn 500

* clock rising at the tone's rising zero crossing, 50 ohm, 0.2 ns edges
vclk ck 0 pulse(0 {{vddd}} 49.9n 0.2n 0.2n 24.8n 50n)
rclk ck clk 50

* reset released at t_release through 1 kohm
vrst rs 0 pwl(0 0 {{t_release}} 0 {{t_release+1n}} {{vddd}})
rrst rs rst_n 1k

* The logic's co-simulation holds its outputs at 0 in an operating point, so the analyses
* at a held code force the driven nets through 1 ohm; during the calibration run the
* forcing sources hang on 1 Tohm.
.param r_force={{1e12-force*(1e12-1)}}
vfc0 f0 0 {{vddd*(floor(code_held/1)-2*floor(code_held/2))}}
vfc1 f1 0 {{vddd*(floor(code_held/2)-2*floor(code_held/4))}}
vfc2 f2 0 {{vddd*(floor(code_held/4)-2*floor(code_held/8))}}
vfc3 f3 0 {{vddd*(floor(code_held/8)-2*floor(code_held/16))}}
vfc4 f4 0 {{vddd*(floor(code_held/16)-2*floor(code_held/32))}}
vfc5 f5 0 {{vddd*(floor(code_held/32)-2*floor(code_held/64))}}
vfhalf fh 0 {{vddd}}
vfcalh fch 0 {{vddd*cal_mode}}
vfcalhb fcb 0 {{vddd*(1-cal_mode)}}
rfc0 f0 xip.code0 {{r_force}}
rfc1 f1 xip.code1 {{r_force}}
rfc2 f2 xip.code2 {{r_force}}
rfc3 f3 xip.code3 {{r_force}}
rfc4 f4 xip.code4 {{r_force}}
rfc5 f5 xip.code5 {{r_force}}
rfhalf fh xip.half {{r_force}}
rfcalh fch xip.calh {{r_force}}
rfcalhb fcb xip.calhb {{r_force}}

xip inp inn bpp bpn clk rst_n ibias done vdd vddd 0 lawtune

* next stage
cnp bpp 0 0.5p
cnn bpn 0 0.5p
cdone done 0 10f

.control
set wr_singlescale
set wr_vecnames

* calibration
save v(bpp) v(bpn) v(done) i(vdd) v(vdd) v(xip.code0) v(xip.code1) v(xip.code2) v(xip.code3) v(xip.code4) v(xip.code5)
tran 0.1n {t_cal_end} 0 1n
let vbp = v(bpp) - v(bpn)
let idd = i(vdd)
wrdata tran_cal.dat v(done) idd v(vdd) vbp
let last = length(v(done)) - 1
let code = 0
let code = code + 1 * (v(xip.code0)[last] gt {threshold})
let code = code + 2 * (v(xip.code1)[last] gt {threshold})
let code = code + 4 * (v(xip.code2)[last] gt {threshold})
let code = code + 8 * (v(xip.code3)[last] gt {threshold})
let code = code + 16 * (v(xip.code4)[last] gt {threshold})
let code = code + 32 * (v(xip.code5)[last] gt {threshold})
let code_up = code + 1 - (code gt 62)
let code_down = code - 1 + (code lt 1)
set found = "$&code"
set found_up = "$&code_up"
set found_down = "$&code_down"
echo "found_code = $found" > found_code.txt
save all

* reset code, powered, logic held in reset
alterparam powered = 1
alterparam t_release = 1
alterparam force = 1
alterparam code_held = 32
{ac_uncal}

* the found code held
alterparam code_held = $found
{ac_cal}
noise v(bpp,bpn) vtone dec 200 15e6 30e6
print inoise_total
setplot previous
wrdata noise_cal.dat inoise_spectrum

* calibration mode at the found code
alterparam cal_mode = 1
{ac_calmode}
alterparam cal_mode = 0

* neighbouring codes
alterparam code_held = $found_up
{ac_up}
alterparam code_held = $found_down
{ac_down}

* two tones at the found code
alterparam code_held = $found
alterparam a_cal = 0
alterparam a_tone = 0.0125
reset
save v(bpp) v(bpn)
tran 0.1n {t_two_tone} 0 0.5n
let vbp = v(bpp) - v(bpn)
wrdata tran_two_tone.dat vbp
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"cal: {name} is not set")
    return value


def fc_of(folder, name):
    freq, vectors = measure.read_wrdata(os.path.join(folder, name), ["vbp"])
    return measure.bandpass(freq, vectors["vbp"])


def found_code(folder):
    path = os.path.join(folder, "found_code.txt")
    try:
        text = open(path).read().split("=")
        return int(round(float(text[1])))
    except (OSError, IndexError, ValueError) as error:
        raise SystemExit(f"cal: no found code in {path}: {error}")


def main():
    folder = environment("SIGNOFF_DIR")
    deck = DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                       root=ROOT, cosim=COSIM, cells=STD_CELLS, t_release=T_RELEASE, f_tone=F_TONE,
                       t_cal_end=T_CAL_END, t_two_tone=T_TWO_TONE, threshold=LOGIC_THRESHOLD,
                       **{name: AC_HELD.format(name=name)
                          for name in ("ac_uncal", "ac_cal", "ac_calmode", "ac_up", "ac_down")})
    if not os.path.exists(STD_CELLS):
        raise SystemExit(f"cal: {STD_CELLS} is missing (PDK_ROOT)")
    if not os.path.exists(COSIM):
        raise SystemExit(f"cal: {COSIM} is missing (make cosim)")
    with open(os.path.join(folder, "cal.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "cal.log"), "w") as log:
        run = subprocess.run(["ngspice", "-b", "cal.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise SystemExit(f"cal: ngspice failed ({run.returncode}), see {folder}/cal.log")

    fc_uncal, _, _ = fc_of(folder, "ac_uncal.dat")
    fc, q, gain_db = fc_of(folder, "ac_cal.dat")
    fc_calmode, _, _ = fc_of(folder, "ac_calmode.dat")
    fc_up, _, _ = fc_of(folder, "ac_up.dat")
    fc_down, _, _ = fc_of(folder, "ac_down.dat")
    code = found_code(folder)

    t, vectors = measure.read_wrdata(os.path.join(folder, "tran_cal.dat"), ["v(done)", "idd", "v(vdd)", "vbp"])
    # BP at the rising edges whose decisions the first trial's votes take
    first_vote = round(T_RELEASE * F_TONE) + SETTLE_FIRST
    first_trial = [measure.value_at(t, vectors["vbp"], edge / F_TONE) for edge in range(first_vote, first_vote + VOTES)]
    vddd = float(environment("SIGNOFF_VDDD"))
    cal_time_us = measure.cal_time(t, vectors["v(done)"], T_RELEASE, vddd / 2)
    t_done = T_RELEASE + cal_time_us * 1e-6
    cycles = int((T_CAL_END - t_done - 0.3e-6) * F_TONE)
    if cycles < 4:
        raise SystemExit("cal: fewer than 4 tone cycles after done for the power average")
    power_mw = measure.average_power(t, vectors["idd"], vectors["v(vdd)"], T_CAL_END - cycles / F_TONE, T_CAL_END)

    freq, vectors = measure.read_wrdata(os.path.join(folder, "noise_cal.dat"), ["inoise_spectrum"])
    noise = measure.value_at(freq, vectors["inoise_spectrum"], fc)

    t, vectors = measure.read_wrdata(os.path.join(folder, "tran_two_tone.dat"), ["vbp"])
    im3_dbc = measure.im3(t, vectors["vbp"], 19.5e6, 20.5e6, T_TWO_TONE_START)[0]

    print(f"code = {code}")
    print(f"fc_mhz = {fc / 1e6:.4f}")
    print(f"fc_uncal_mhz = {fc_uncal / 1e6:.4f}")
    print(f"cal_time_us = {cal_time_us:.4f}")
    print(f"q = {q:.3f}")
    print(f"gain_db = {gain_db:.3f}")
    print(f"noise_nv = {noise * 1e9:.2f}")
    print(f"im3_dbc = {im3_dbc:.2f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"fc_step_up_pct = {100 * (fc_up / fc - 1):.3f}")
    print(f"fc_step_down_pct = {100 * (1 - fc_down / fc):.3f}")
    print(f"first_trial_bp_mv = {1e3 * min(first_trial, key=abs):.3f}")
    print(f"fc_calmode_shift_pct = {100 * (fc_calmode / fc - 1):.4f}")


if __name__ == "__main__":
    main()
