"""Calibration bench: the whole IP calibrates itself, then .ac, .noise and two tones at the found setting,
and the shares of the lock offset."""
import functools
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import lawtune_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COSIM = os.path.join(ROOT, "build", "cosim", "lawtune_sar_cosim.so")

F_TONE = 20e6
# supplies good at 100 ns; the datasheet lets rst_n go 2 us later (doc/datasheet.md, start-up)
T_SUPPLY = 100e-9
T_RELEASE = round(T_SUPPLY + 2.0e-6, 12)
T_CAL_END = round(T_RELEASE + 10.0e-6, 12)  # done 9.38 us after the release, then whole tone cycles for the power average
T_LARGE = 1.2e-6     # the calibration tone at the found setting, for the loop's compression
T_VOTE = 1.5e-6      # the coarse vote's setting held, nine decay times at Q 10, then its samples
COARSE_CODE = 20     # rtl/lawtune_sar.sv
T_TWO_TONE = 3.02e-6  # 1 us (six decay times) to settle, then 2 us: whole cycles of both tones
T_TWO_TONE_START = 1.0e-6
LOGIC_THRESHOLD = 0.85

# KLU: the same waveforms within 0.1 mV, about 15 % faster on the extracted core; ngspice's noise
# analysis needs the sparse solver. With the kit cells as laid out KLU's default pivot threshold
# (pivrel 1e-3) doubles the Newton iterations; at 1e-2 BP is the sparse solver's within 2 uV over the
# first 3.6 us at tt, in 0.7 of its time (notes/clock-path-kit-cells.md)
SOLVER = """option klu
option pivrel=1e-2"""

# .ac of BP at the code held, written to NAME.dat
AC_HELD = """reset
ac dec 200 10e6 45e6
let vbp = v(bpp) - v(bpn)
wrdata {name}.dat vbp"""
SETTLE_FIRST = 36
SETTLE_NEXT = 16
VOTES = 8
# design runs only: the bench's clock this much later than the tone's rising zero crossing
CLOCK_LATE_NS = float(os.environ.get("LAWTUNE_CAL_CLOCK_LATE_NS", "0"))

HEAD = """* lawtune {title} at one corner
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
.param coarse_held=1
.param half_held=1
.param cal_mode=0
.param comp_on=0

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
vclk ck 0 pulse(0 {{vddd}} {clock_delay} 0.2n 0.2n 24.8n 50n)
rclk ck clk 50

* reset released at t_release through 1 kohm
vrst rs 0 pwl(0 0 {{t_release}} 0 {{t_release+1n}} {{vddd}})
rrst rs rst_n 1k

* The logic's co-simulation holds its outputs at 0 in an operating point, so the analyses
* at a held code force the driven nets through 1 ohm: the setting, the start-up boost off, and
* the comparator's clock gate and enable (comp_on) as in the search; during the calibration run
* the forcing sources hang on 1 Tohm.
.param r_force={{1e12-force*(1e12-1)}}
vfc0 f0 0 {{vddd*(floor(code_held/1)-2*floor(code_held/2))}}
vfc1 f1 0 {{vddd*(floor(code_held/2)-2*floor(code_held/4))}}
vfc2 f2 0 {{vddd*(floor(code_held/4)-2*floor(code_held/8))}}
vfc3 f3 0 {{vddd*(floor(code_held/8)-2*floor(code_held/16))}}
vfc4 f4 0 {{vddd*(floor(code_held/16)-2*floor(code_held/32))}}
vfc5 f5 0 {{vddd*(floor(code_held/32)-2*floor(code_held/64))}}
vfhalf fh 0 {{vddd*half_held}}
vfslice fs 0 {{vddd*coarse_held}}
vfcalh fch 0 {{vddd*cal_mode}}
vfcalhb fcb 0 {{vddd*(1-cal_mode)}}
vfcompon fco 0 {{vddd*comp_on}}
vfboost fbo 0 {{vddd}}
rfc0 f0 xip.code0 {{r_force}}
rfc1 f1 xip.code1 {{r_force}}
rfc2 f2 xip.code2 {{r_force}}
rfc3 f3 xip.code3 {{r_force}}
rfc4 f4 xip.code4 {{r_force}}
rfc5 f5 xip.code5 {{r_force}}
rfhalf fh xip.half {{r_force}}
rfslice fs xip.slice {{r_force}}
rfcalh fch xip.calh {{r_force}}
rfcalhb fcb xip.calhb {{r_force}}
rfcompon fco xip.cal_en_buf {{r_force}}
rfboost fbo xip.boost_n {{r_force}}

xip inp inn bpp bpn clk rst_n ibias done vdd vddd 0 lawtune

* next stage
cnp bpp 0 0.5p
cnn bpn 0 0.5p
cdone done 0 10f

"""

# the coarse vote's setting held and settled, as the search sees it (calibration mode, the half cell
# off, the comparator clocked)
VOTE_HELD = """alterparam coarse_held = 1
alterparam code_held = {coarse_code}
alterparam half_held = 0
alterparam cal_mode = 1
alterparam comp_on = 1
reset
save v(bpp) v(bpn) v(xip.gclk) @m.xip.xdac.xmi.msky130_fd_pr__nfet_01v8[id]
tran 0.1n {t_vote} 0 1n
let vbp = v(bpp) - v(bpn)
let iref = @m.xip.xdac.xmi.msky130_fd_pr__nfet_01v8[id]
wrdata tran_vote.dat vbp v(xip.gclk) iref
"""

CONTROL = """.control
set wr_singlescale
set wr_vecnames
{solver}
* XSPICE lowers trtol from 7 to 1 for the whole circuit when A devices (the SAR's d_cosim and
* its bridges) are present; the analog parts keep SPICE's default time-step control here
set xtrtol=7

* calibration
save v(bpp) v(bpn) v(done) i(vdd) v(vdd) v(xip.gclk) v(xip.slice) v(xip.code0) v(xip.code1) v(xip.code2) v(xip.code3) v(xip.code4) v(xip.code5)
tran 0.1n {t_cal_end} 0 1n
let vbp = v(bpp) - v(bpn)
let idd = i(vdd)
wrdata tran_cal.dat v(done) idd v(vdd) vbp v(xip.gclk) v(xip.slice) v(xip.code0) v(xip.code1) v(xip.code2) v(xip.code3) v(xip.code4) v(xip.code5)
let last = length(v(done)) - 1
let code = 0
let code = code + 1 * (v(xip.code0)[last] gt {threshold})
let code = code + 2 * (v(xip.code1)[last] gt {threshold})
let code = code + 4 * (v(xip.code2)[last] gt {threshold})
let code = code + 8 * (v(xip.code3)[last] gt {threshold})
let code = code + 16 * (v(xip.code4)[last] gt {threshold})
let code = code + 32 * (v(xip.code5)[last] gt {threshold})
let coarse = v(xip.slice)[last] gt {threshold}
let code_up = code + 1 - (code gt 62)
let code_down = code - 1 + (code lt 1)
set found = "$&code"
set found_up = "$&code_up"
set found_down = "$&code_down"
set found_coarse = "$&coarse"
echo "found_code = $found" > found_code.txt
echo "found_coarse = $found_coarse" > found_coarse.txt
save all

* reset code, powered, logic held in reset
alterparam powered = 1
alterparam t_release = 1
alterparam force = 1
alterparam code_held = 32
{ac_uncal}

* the found setting held
alterparam coarse_held = $found_coarse
alterparam code_held = $found
{ac_cal}
option sparse
noise v(bpp,bpn) vtone dec 200 15e6 30e6
option klu
print inoise_total
setplot previous
wrdata noise_cal.dat inoise_spectrum

* calibration mode at the found code
alterparam cal_mode = 1
{ac_calmode}
alterparam cal_mode = 0

* neighbouring codes, and the found code with the half cell off
alterparam code_held = $found_up
{ac_up}
alterparam code_held = $found_down
{ac_down}
alterparam code_held = $found
alterparam half_held = 0
{ac_nohalf}
alterparam half_held = 1

* the calibration tone in calibration mode at the found setting: the loop's phase at 20 MHz
* at the amplitude the search sees, with the comparator idle and then clocked as in the search
alterparam cal_mode = 1
reset
save v(bpp) v(bpn) v(d1) v(xip.gclk) v(xip.cal_en_buf)
tran 0.1n {t_large} 0 1n
let vbp = v(bpp) - v(bpn)
let vsrc = v(d1)
wrdata tran_large.dat vbp vsrc v(xip.gclk) v(xip.cal_en_buf)
alterparam comp_on = 1
reset
save v(bpp) v(bpn) v(d1) v(xip.gclk) v(xip.cal_en_buf)
tran 0.1n {t_large} 0 1n
let vbp = v(bpp) - v(bpn)
let vsrc = v(d1)
wrdata tran_clocked.dat vbp vsrc v(xip.gclk) v(xip.cal_en_buf)

* the coarse vote's setting held and settled
""" + VOTE_HELD + """alterparam comp_on = 0
alterparam half_held = 1
alterparam coarse_held = $found_coarse
alterparam cal_mode = 0

* two tones at the found code
alterparam code_held = $found
alterparam a_cal = 0
alterparam a_tone = 0.0125
reset
save v(bpp) v(bpn)
tran 0.1n {t_two_tone} 0 1n
let vbp = v(bpp) - v(bpn)
wrdata tran_two_tone.dat vbp
.endc
.end
"""


# The comparator alone: where in time it samples, against its clock's crossing of half of vddd. BP
# is the tone at the lock's amplitude, its rising zero crossing walking from APERTURE_START after
# the clock's edge to as long before it, by APERTURE_STEP a cycle; the decisions change where the
# crossing passes the sampling instant.
APERTURE_START = 4e-9
APERTURE_STEP = 0.05e-9
APERTURE_CYCLES = 160
APERTURE_DECK = """* lawtune comparator alone: its sampling instant against its clock
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}

* clock and enable through 100 ohm, 0.2 ns edges; the clock crosses half of vddd at 50 ns + k 50 ns
vclk cks 0 pulse(0 {{vddd}} 49.9n 0.2n 0.2n 24.8n 50n)
rclk cks clk 100
ven ens 0 {{vddd}}
ren ens en 100

* BP at vcm, its rising zero crossing APERTURE_START after the first clock edge, then earlier
vcm cm 0 {{2*vdd/3}}
vp sp cm sin(0 {half_amplitude} {f_walk} {t_crossing})
vn sn cm sin(0 {minus_half_amplitude} {f_walk} {t_crossing})
rp sp inp 100
rn sn inn 100
cp inp 0 0.5p
cn inn 0 0.5p
xcomp clk en inp inn dec decb vdd 0 lawtune_comp

.control
set wr_singlescale
set wr_vecnames
tran 0.02n {t_end} 0 0.1n
wrdata aperture.dat v(dec)
.endc
.end
"""

# the lock alone, for the model bench: the calibration, then the found setting held
CONTROL_LOCK = CONTROL[:CONTROL.index("* reset code, powered")] + """* the found setting held
alterparam powered = 1
alterparam t_release = 1
alterparam force = 1
alterparam coarse_held = $found_coarse
alterparam code_held = $found
{ac_cal}
.endc
.end
"""

environment = functools.partial(bench_run.environment, "cal")


def aperture(bench, folder, amplitude, vddd):
    """The comparator's sampling instant after its clock's edge, in seconds, for BP's tone of AMPLITUDE
    (peak, differential); negative where the preamplifier's lag makes it sample BP early."""
    period = 1 / F_TONE
    deck = APERTURE_DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                                half_amplitude=f"{amplitude / 2:.6e}", minus_half_amplitude=f"{-amplitude / 2:.6e}",
                                f_walk=f"{1 / (period - APERTURE_STEP):.9e}", t_crossing=f"{period + APERTURE_START:.6e}",
                                t_end=f"{(APERTURE_CYCLES + 1.5) * period:.6e}")
    bench_run.ngspice(bench, folder, "aperture", deck)
    return aperture_time(folder, vddd)


def aperture_time(folder, vddd):
    """The sampling instant from the decisions in FOLDER/aperture.dat: the crossing lies APERTURE_START
    after the clock's edge at cycle 0 and APERTURE_STEP earlier each cycle, and the decisions turn high
    between the last cycle that sampled before it and the first that sampled after it."""
    period = 1 / F_TONE
    t, vectors = measure.read_wrdata(os.path.join(folder, "aperture.dat"), ["v(dec)"])
    # the first two decisions are left to the latch's power-up; each is read 25 ns after its edge
    first = 2
    cycle = first + measure.flip_cycle(t, vectors["v(dec)"], vddd / 2, (first + 1.5) * period,
                                       period, APERTURE_CYCLES - first)
    return APERTURE_START - APERTURE_STEP * (cycle - 0.5)


def comparator_share_pct(phase_idle, phase_clocked, sampling, q):
    """The comparator's share of the lock offset in % of 20 MHz: the phase the search reads is BP's while
    the comparator is clocked plus w0 times where it samples after its clock's edge; a lag against BP's
    phase with the comparator idle makes the search read fc low, so the lock ends high."""
    return 100 * (phase_idle - phase_clocked - 2 * math.pi * F_TONE * sampling) / (2 * q)


def check_comparator(folder, name, clocked, vddd):
    """Stop unless the comparator ran as NAME says over the last ten cycles of NAME.dat: clocked (ten
    rising edges, enable high) or idle (clock and enable low)."""
    t, vectors = measure.read_wrdata(os.path.join(folder, f"{name}.dat"), ["v(xip.gclk)", "v(xip.cal_en_buf)"])
    start = T_LARGE - 10 / F_TONE
    window = t >= start
    edges = measure.rising_edges(t, vectors["v(xip.gclk)"], vddd / 2, start, T_LARGE).size
    enable = vectors["v(xip.cal_en_buf)"][window]
    if clocked and (edges != 10 or min(enable) < 0.9 * vddd):
        raise SystemExit(f"cal: {name}: the comparator is not clocked and enabled ({edges} edges in ten cycles)")
    if not clocked and (max(vectors["v(xip.gclk)"][window]) > 0.1 * vddd or max(enable) > 0.1 * vddd):
        raise SystemExit(f"cal: {name}: the comparator is not idle")


def fc_of(folder, name):
    freq, vectors = measure.read_wrdata(os.path.join(folder, name), ["vbp"])
    return measure.bandpass(freq, vectors["vbp"])


def found(folder, name):
    path = os.path.join(folder, f"found_{name}.txt")
    try:
        text = open(path).read().split("=")
        return int(round(float(text[1])))
    except (OSError, IndexError, ValueError) as error:
        raise SystemExit(f"cal: no found {name} in {path}: {error}")


def deck_text(text, title, **fields):
    """The whole IP's deck TEXT (HEAD and a control block) at the corner that signoff sets."""
    if not os.path.exists(COSIM):
        raise SystemExit(f"cal: {COSIM} is missing (make cosim)")
    return text.format(title=title, header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                       root=ROOT, cosim=COSIM, cells=bench_run.kit_cells("cal"), t_release=T_RELEASE, f_tone=F_TONE,
                       clock_delay=f"{49.9 + CLOCK_LATE_NS:.4f}n", solver=SOLVER, **fields)


def settled_vote(folder, vddd, sampling):
    """BP where the comparator samples, SAMPLING after each of its last VOTES clock edges of the coarse
    vote's setting held (tran_vote.dat)."""
    t, vectors = measure.read_wrdata(os.path.join(folder, "tran_vote.dat"), ["vbp", "v(xip.gclk)"])
    edges = measure.rising_edges(t, vectors["v(xip.gclk)"], vddd / 2, T_VOTE - VOTES / F_TONE, T_VOTE)
    if edges.size != VOTES:
        raise SystemExit(f"cal: {edges.size} comparator clock edges in the held vote's last {VOTES} cycles")
    return [measure.value_at(t, vectors["vbp"], edge + sampling) for edge in edges]


def trial_edges(trial):
    """Tone cycles (rising clock edges) whose samples a trial's votes take; trial 0 is the coarse bit."""
    first = round(T_RELEASE * F_TONE) + SETTLE_FIRST + trial * (VOTES + SETTLE_NEXT)
    return range(first, first + VOTES)


def power_after_done(t, vectors, cal_time_us):
    """Mean power on vdd in mW over the whole tone cycles from 0.3 us after done to the run's end, from
    the calibration run's idd and v(vdd) (tran_cal.dat)."""
    t_done = T_RELEASE + cal_time_us * 1e-6
    cycles = int((T_CAL_END - t_done - 0.3e-6) * F_TONE)
    if cycles < 4:
        raise SystemExit("cal: fewer than 4 tone cycles after done for the power average")
    return measure.average_power(t, vectors["idd"], vectors["v(vdd)"], T_CAL_END - cycles / F_TONE, T_CAL_END)


def lock():
    """The calibration and the found setting's .ac only: its time to done, code, coarse, fc and the power
    after done (the range a part takes sets its current)."""
    folder = environment("SIGNOFF_DIR")
    deck = deck_text(HEAD + CONTROL_LOCK, "calibration", t_cal_end=T_CAL_END, threshold=LOGIC_THRESHOLD,
                     ac_cal=AC_HELD.format(name="ac_cal"))
    bench_run.ngspice("cal", folder, "cal", deck)
    vddd = float(environment("SIGNOFF_VDDD"))
    t, vectors = measure.read_wrdata(os.path.join(folder, "tran_cal.dat"), ["v(done)", "idd", "v(vdd)"])
    cal_time_us = measure.cal_time(t, vectors["v(done)"], T_RELEASE, vddd / 2)
    fc, _, _ = fc_of(folder, "ac_cal.dat")
    print(f"cal_time_us = {cal_time_us:.4f}")
    print(f"code = {found(folder, 'code')}")
    print(f"coarse = {found(folder, 'coarse')}")
    print(f"fc_mhz = {fc / 1e6:.4f}")
    print(f"power_mw = {power_after_done(t, vectors, cal_time_us):.4f}")


def mismatch_sample(header):
    """True when signoff's HEADER text draws the kit's mismatch (a sample of a row with samples): its
    '.param MC_MM_SWITCH=' line reads 1; False when it reads 0."""
    values = re.findall(r"(?im)^\.param[ \t]+mc_mm_switch[ \t]*=[ \t]*(\S+)[ \t]*$", header)
    if len(values) != 1 or values[0] not in ("0", "1"):
        raise ValueError(f"header: MC_MM_SWITCH lines {values}, expected one reading 0 or 1")
    return values[0] == "1"


def main():
    # a mismatch sample serves fc_cal_mismatch alone: the calibration and its found setting's .ac, without
    # the analyses that only the corners' rows read (they would cost about 3.5 min a sample in CI)
    with open(environment("SIGNOFF_HEADER")) as handle:
        if mismatch_sample(handle.read()):
            lock()
            return
    folder = environment("SIGNOFF_DIR")
    deck = deck_text(HEAD + CONTROL, "calibration",
                     t_cal_end=T_CAL_END, t_two_tone=T_TWO_TONE, threshold=LOGIC_THRESHOLD,
                     t_vote=T_VOTE, coarse_code=COARSE_CODE, t_large=T_LARGE,
                     **{name: AC_HELD.format(name=name)
                        for name in ("ac_uncal", "ac_cal", "ac_calmode", "ac_up", "ac_down", "ac_nohalf")})
    bench_run.ngspice("cal", folder, "cal", deck)

    fc_uncal, _, _ = fc_of(folder, "ac_uncal.dat")
    fc, q, gain_db = fc_of(folder, "ac_cal.dat")
    fc_calmode, _, _ = fc_of(folder, "ac_calmode.dat")
    fc_up, _, _ = fc_of(folder, "ac_up.dat")
    fc_down, _, _ = fc_of(folder, "ac_down.dat")
    fc_nohalf, _, _ = fc_of(folder, "ac_nohalf.dat")
    code = found(folder, "code")
    coarse = found(folder, "coarse")

    # the comparator: idle and clocked in the large-tone runs, and where it samples against its clock's
    # edge, on the comparator alone (in a mismatch sample that second netlist draws its own mismatch)
    vddd = float(environment("SIGNOFF_VDDD"))
    check_comparator(folder, "tran_large", False, vddd)
    check_comparator(folder, "tran_clocked", True, vddd)
    t, vectors = measure.read_wrdata(os.path.join(folder, "tran_clocked.dat"), ["vbp", "vsrc"])
    phase_clocked = measure.tone_phase(t, vectors["vbp"], vectors["vsrc"], F_TONE, T_LARGE - 10 / F_TONE)
    amplitude = measure.cycle_amplitude(t, vectors["vbp"], 1 / F_TONE, T_LARGE)
    sampling = aperture("cal", folder, amplitude, vddd)

    # BP where the comparator sampled it: smallest |BP| of the coarse and the first current trial, and
    # the coarse vote's eight samples
    t, vectors = measure.read_wrdata(os.path.join(folder, "tran_cal.dat"), ["v(done)", "idd", "v(vdd)", "vbp", "v(xip.gclk)"])
    clock_delay = measure.edge_delay(t, vectors["v(xip.gclk)"], vddd / 2, 1 / F_TONE, T_RELEASE + 1e-6, T_RELEASE + 8e-6)
    instant = clock_delay + sampling
    leading = [min((measure.value_at(t, vectors["vbp"], edge / F_TONE + instant) for edge in trial_edges(trial)),
                   key=abs) for trial in (0, 1)]
    vote = [measure.value_at(t, vectors["vbp"], edge / F_TONE + instant) for edge in trial_edges(0)]
    cal_time_us = measure.cal_time(t, vectors["v(done)"], T_RELEASE, vddd / 2)
    power_mw = power_after_done(t, vectors, cal_time_us)

    freq, vectors = measure.read_wrdata(os.path.join(folder, "noise_cal.dat"), ["inoise_spectrum"])
    noise = measure.value_at(freq, vectors["inoise_spectrum"], fc)

    t, vectors = measure.read_wrdata(os.path.join(folder, "tran_two_tone.dat"), ["vbp"])
    im3_dbc = measure.im3(t, vectors["vbp"], 19.5e6, 20.5e6, T_TWO_TONE_START)[0]

    # shares of the lock offset, each in % of 20 MHz with its sign: near fc the bandpass phase at
    # 20 MHz is 2 Q (fc - 20 MHz) / fc, and the search ends where the sampled phase crosses zero;
    # lag and compression are taken in calibration mode, as the search sees them
    freq, vectors = measure.read_wrdata(os.path.join(folder, "ac_calmode.dat"), ["vbp"])
    lag = -measure.phase_at(freq, vectors["vbp"], fc_calmode)
    phase_small = measure.phase_at(freq, vectors["vbp"], F_TONE)
    t, vectors = measure.read_wrdata(os.path.join(folder, "tran_large.dat"), ["vbp", "vsrc"])
    phase_large = measure.tone_phase(t, vectors["vbp"], vectors["vsrc"], F_TONE, T_LARGE - 10 / F_TONE)
    offset_pct = 100 * (fc / F_TONE - 1)
    shares = {
        "lag": 100 * lag / (2 * q),
        "compression": 100 * (phase_small - phase_large) / (2 * q),
        "comparator": comparator_share_pct(phase_large, phase_clocked, sampling, q),
        "clock": -100 * 2 * math.pi * F_TONE * clock_delay / (2 * q),
        "half": 100 * (fc - fc_nohalf) / F_TONE,
    }
    systematic_pct = sum(shares.values())
    # the rest: where 20 MHz fell within the step (the nominal run draws no offsets)
    shares["rest"] = offset_pct - systematic_pct

    # the coarse vote as the search took it, and the same setting settled; range H is kept (1)
    # when BP reads below zero, fc below 20 MHz
    settled = settled_vote(folder, vddd, sampling)
    settled_bp = sum(settled) / len(settled)

    print(f"code = {code}")
    print(f"coarse = {coarse}")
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
    print(f"coarse_trial_bp_mv = {1e3 * leading[0]:.3f}")
    print(f"first_trial_bp_mv = {1e3 * leading[1]:.3f}")
    for number, value in enumerate(vote, start=1):
        print(f"coarse_vote_bp_mv_{number} = {1e3 * value:.3f}")
    print(f"coarse_vote_settled_bp_mv = {1e3 * settled_bp:.3f}")
    print(f"coarse_settled = {int(settled_bp < 0)}")
    print(f"fc_offset_pct = {offset_pct:.3f}")
    for name, share in shares.items():
        print(f"offset_{name}_pct = {share:.3f}")
    print(f"offset_systematic_pct = {systematic_pct:.3f}")
    print(f"comparator_load_pct = {100 * (phase_large - phase_clocked) / (2 * q):.3f}")
    print(f"comparator_sampling_ns = {1e9 * sampling:.3f}")
    print(f"clock_delay_ns = {clock_delay * 1e9:.3f}")
    print(f"half_share_of_step = {(fc - fc_nohalf) / (fc_up - fc):.3f}")
    print(f"fc_calmode_shift_pct = {100 * (fc_calmode / fc - 1):.4f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["--lock"]:
        lock()
    elif sys.argv[1:]:
        raise SystemExit(f"cal: unknown arguments {sys.argv[1:]} (only --lock)")
    else:
        main()
