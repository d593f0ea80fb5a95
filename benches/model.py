"""Model bench: the blocks simulated at the corner, their figures as the model's record, then the model's
calibration over mismatch seeds; at the typical corner the transistor calibration beside it."""
import functools
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import cal  # noqa: E402
import lawtune_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import lawtune_model as model  # noqa: E402

FIXTURE = os.path.join(ROOT, "benches", "analog_fixture.inc")
KIT_MATCHING = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined", "continuous", "models_global.spice")

F_TONE = 20e6
A_CAL = 0.1            # the cal bench's tone, volts peak differential at the source
R_SOURCE = 1000.0      # 500 ohm a side
COARSE_CODE = 20       # rtl/lawtune_sar.sv
VOTES = 8
GRID_CODES = list(range(0, 64, 8)) + [63]  # on a straight DAC; in current where codes bunch
# A grid setting is left out where the CMFBs have lost BP's or LP's common mode (more than this from vcm
# at the operating point), and with it every setting of as much DAC current: there the core's tails or
# loads have left saturation, as at the top codes at ff_hot, where the temperature-tracking reference
# gives the most current. The model reads a trial above its grid as fc above the tone.
CM_LIMIT_V = 0.1
SEEDS = 1000
T_LARGE = 1.2e-6
CYCLES_LARGE = 10      # the last tone cycles of each large-signal run
BOLTZMANN = 1.380649e-23

# BP's loss beside gin_b: Gm2's loads against LP's Gm1 loads (XMF2 against XMF1, 294.84 / 393.12 um).
# Only the ports are reachable on the extracted core, so G1 and gin_b are split by this ratio.
BP_LOSS_OVER_LP = 0.75

# The comparator's offset (ip/lawtune_comp.spice): the preamplifier's pair XP1/XP2, then the
# StrongARM's pair XM1/XM2 and its latch pair XM4/XM5 (0.14 of its shift at the StrongARM's input),
# both divided by the preamplifier's gain of 4.5 (benches/comp.sp at tt); the load resistors' share
# is left out (the 30-seed run of benches/comp_offset_mc.sh gives 0.94 mV at tt against 0.87 here)
COMP_PAIR_AREA = 12 * 4
COMP_PREAMP_GAIN = 4.5
COMP_STRONGARM_AREA = 4 * 1
COMP_LATCH_AREA = 2 * 1
COMP_LATCH_SHARE = 0.14

# the loop pairs and their slices in ip/lawtune_core.spice: (pair, slice), each as its two devices
LOOP_PAIRS = {"gm1": (("XM1P", "XM1N"), ("XM1SP", "XM1SN")), "gm2": (("XM2P", "XM2N"), ("XM2SP", "XM2SN"))}

# current mirrors between the DAC and each pair's tail: (diode area, output area) in um^2
DAC_MIRROR = (224 * 2, {"gm1": 320 * 2, "gm2": 240 * 2, "gin": 32 * 2})
# each tail mirror's diode and tail in ip/lawtune_core.spice, whose gate areas set the mirror's sigma
TAIL_MIRROR = {"gm1": ("XMD1", "XMT1"), "gm2": ("XMD2", "XMT2"), "gin": ("XMDI", "XMTB")}
DAC_UNIT_AREA = 1 * 4

# the blocks at a setting as the other benches load them (benches/analog_fixture.inc: half cell on and
# calibration mode off unless the control block alters them), the source through 500 ohm a side at
# 1.2 V, and test currents into bpp (out of bpn) and into lpp (out of lpn)
ANALOG_DECK = """* lawtune model bench: {title}
.include {header}
.include {netlist}
.param code={code}
.param slice={coarse}
.param a_bp=0
.param a_lp=0
.param a_in={a_in}
.param a_tone=0
.include {fixture}

vac dp 0 dc 0 ac {{a_in}} sin(0 {{a_tone}} 20e6)
vcm icm 0 1.2
esp sp icm dp 0 0.5
esn sn icm dp 0 -0.5
rsp sp inp 500
rsn sn inn 500
ibp bpn bpp dc 0 ac {{a_bp}}
ilp lpn lpp dc 0 ac {{a_lp}}
{options}
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""

# Newton from the start and then source stepping: gmin stepping fails at every setting of the
# extracted core and only costs time
CORE_OPTIONS = ".options gminsteps=0"

# port responses and node noise at every grid setting, half cell on; the test sources' AC magnitudes and
# the calibration mode's drivers are altered in place rather than through alterparam and a reset, which
# saves the netlist's reload at each (each .ac still solves its operating point)
CORE_CONTROL = """foreach s 0 1
  alterparam slice = $s
  foreach c {grid_codes}
    alterparam code = $c
    let k = 100 * $s + $c
    set setting = "$&k"
    reset
    alter @ibp[acmag] = 1
    ac lin 3 19e6 21e6
    wrdata port_bp$setting v(bpp,bpn) v(lpp,lpn)
    alter @ibp[acmag] = 0
    alter @ilp[acmag] = 1
    ac lin 3 19e6 21e6
    wrdata port_lp$setting v(bpp,bpn) v(lpp,lpn)
    alter @ilp[acmag] = 0
    alter @vac[acmag] = 1
    ac lin 3 19e6 21e6
    wrdata port_in$setting v(bpp,bpn) v(lpp,lpn)
    op
    let cm_bp = (v(bpp) + v(bpn)) / 2 - v(vcm)
    let cm_lp = (v(lpp) + v(lpn)) / 2 - v(vcm)
    echo "grid_cm $s $c $&cm_bp $&cm_lp"
    noise v(bpp,bpn) vac lin 3 19e6 21e6
    setplot previous
    wrdata noise_bp$setting onoise_spectrum
    noise v(lpp,lpn) vac lin 3 19e6 21e6
    setplot previous
    wrdata noise_lp$setting onoise_spectrum
    alter vcalh dc = {vddd}
    alter vcalhb dc = 0
    ac lin 3 19e6 21e6
    wrdata port_cal$setting v(bpp,bpn) v(lpp,lpn)
    alter vcalh dc = 0
    alter vcalhb dc = {vddd}
    alter @vac[acmag] = 0
  end
end"""

# BP's phase at the calibration tone at one setting in calibration mode: small signal, then the
# tone with the comparator idle and with it clocked and enabled as during the search
LARGE_CONTROL = """alterparam half = 0
alterparam cal_mode = 1
reset
ac lin 5 18e6 22e6
wrdata small.dat v(bpp,bpn)
alterparam a_tone = {a_cal}
alterparam comp_clock_delay = {clock_delay}
reset
save v(bpp) v(bpn) v(dp) v(comp_clk) v(comp_en)
tran 0.1n {t_large} 0 1n
let vbp = v(bpp) - v(bpn)
let vsrc = v(dp)
wrdata large_idle.dat vbp vsrc v(comp_clk) v(comp_en)
alterparam comp_on = 1
reset
save v(bpp) v(bpn) v(dp) v(comp_clk) v(comp_en)
tran 0.1n {t_large} 0 1n
let vbp = v(bpp) - v(bpn)
let vsrc = v(dp)
wrdata large_running.dat vbp vsrc v(comp_clk) v(comp_en)"""

DAC_DECK = """* lawtune model bench: the DAC's current at every code, into copies of the core's reference diodes
.include {header}
.include {netlist}
.param code=0
.param half=0

vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
ibias vdd ibias 10u

* code and half cell from the logic supply through driver resistance
vb0 b0 0 {{vddd*(floor(code/1)-2*floor(code/2))}}
vb1 b1 0 {{vddd*(floor(code/2)-2*floor(code/4))}}
vb2 b2 0 {{vddd*(floor(code/4)-2*floor(code/8))}}
vb3 b3 0 {{vddd*(floor(code/8)-2*floor(code/16))}}
vb4 b4 0 {{vddd*(floor(code/16)-2*floor(code/32))}}
vb5 b5 0 {{vddd*(floor(code/32)-2*floor(code/64))}}
rb0 b0 code0 100
rb1 b1 code1 100
rb2 b2 code2 100
rb3 b3 code3 100
rb4 b4 code4 100
rb5 b5 code5 100
vhalf hs 0 {{vddd*half}}
rhalf hs half 100

* the DAC reference in range L; the units are ratios to the LSB, the same in either range
xbias ibias ibdac 0 vcm vdd 0 lawtune_bias
xdac code0 code1 code2 code3 code4 code5 half vdd ibdac dac_in dac1 dac2 vdd 0 lawtune_dac
vmi dac_in itail_in 0
vm1 dac1 itail1 0
vm2 dac2 itail2 0

* the core's reference diodes (ip/lawtune_core.spice)
{diodes}

.control
* every code with the half cell off, and code 0 with it on; the unit's gm/ID at code 63
foreach h 0 1
  alterparam half = $h
  foreach c {codes}
    if $h eq 0 or $c eq 0
      alterparam code = $c
      reset
      op
      let i1 = vm1#branch
      let i2 = vm2#branch
      let ii = vmi#branch
      let v1 = v(itail1)
      let v2 = v(itail2)
      let vi = v(itail_in)
      let vs = v(xdac.sum)
      echo "dac $c $h $&i1 $&i2 $&ii $&v1 $&v2 $&vi $&vs"
      if $h eq 0 and $c eq 63
        let unit_gm = @m.xdac.xc0m.msky130_fd_pr__nfet_01v8[gm]
        let unit_id = @m.xdac.xc0m.msky130_fd_pr__nfet_01v8[id]
        echo "dac_unit $&unit_gm $&unit_id"
      end
    end
  end
end
.endc
.end
"""

# the IP's clock path, taken from ip/lawtune.spice, into the comparator
CLOCK_DECK = """* lawtune model bench: the comparator's sampling delay after the clock pin, and its decision delay
.include {header}
.include {netlist}
.include {cells}

vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}

* clock as the cal bench gives it: 50 ohm, 0.2 ns edges, rising at 20 ns + k 50 ns
vclk ck 0 pulse(0 {{vddd}} 20n 0.2n 0.2n 24.8n 50n)
rclk ck clk 50

* clock gate enabled from the logic supply through its driver's resistance
ven en 0 {{vddd}}
ren en cal_en_buf 100

{clock_path}

* inputs at 1.2 V, 5 mV apart, the sign swapped every cycle from 45 ns
vinp ip 0 pulse(1.2025 1.1975 45n 0.2n 0.2n 49.8n 100n)
vinn in 0 pulse(1.1975 1.2025 45n 0.2n 0.2n 49.8n 100n)
rinp ip bpp 500
rinn in bpn 500
xcomp gclk cal_en_buf bpp bpn dec decb vdd 0 lawtune_comp
cnp bpp 0 0.5p
cnn bpn 0 0.5p
xload dec 0 0 vddd vddd dec_buffered sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames
tran 0.01n 420n 0 0.05n
wrdata clock.dat v(ck) v(gclk) v(dec)
.endc
.end
"""

environment = functools.partial(bench_run.environment, "model bench")
ngspice = functools.partial(bench_run.ngspice, "model bench")


def kit_matching():
    """Pelgrom constants of the kit's threshold mismatch, V um."""
    text = open(KIT_MATCHING).read()
    constants = {}
    for device in ("nfet_01v8", "pfet_01v8"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise SystemExit(f"model bench: no matching constant of {device} in {KIT_MATCHING}")
        constants[device] = float(match[1])
    return constants


# DAC

def reference_diodes():
    lines = [line for line in open(os.path.join(ROOT, "ip", "lawtune_core.spice")) if re.match(r"XMD[12I]\s", line)]
    if len(lines) != 3:
        raise SystemExit("model bench: ip/lawtune_core.spice's reference diodes are not the expected three lines")
    return "".join("XLOAD" + re.sub(r"\bvss\b", "0", line[3:].split("$")[0]).rstrip() + "\n" for line in lines)


def dac_record(log):
    rows, unit_gmid = {}, None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "dac_unit":
            unit_gmid = float(fields[1]) / float(fields[2])
        if len(fields) == 10 and fields[0] == "dac":
            code, half = int(fields[1]), int(fields[2])
            rows[code, half] = [float(value) for value in fields[3:]]
    for code in range(64):
        if (code, 0) not in rows:
            raise SystemExit(f"model bench: no DAC current at code {code} in the DAC deck's log")
    if unit_gmid is None or not unit_gmid > 0:
        raise SystemExit("model bench: no gm/ID of the DAC's unit in the DAC deck's log")
    if (0, 1) not in rows:
        raise SystemExit("model bench: no DAC current with the half cell on")
    current = {key: value[0] for key, value in rows.items()}
    lsb = (current[63, 0] - current[0, 0]) / 63
    if not lsb > 0:
        raise SystemExit("model bench: the DAC's current does not rise from code 0 to 63")
    dac = {"code_units": [current[code, 0] / lsb for code in range(64)],
           "half_units": (current[0, 1] - current[0, 0]) / lsb}
    return dac, rows, unit_gmid


def grid_common_modes(log, codes):
    """{(coarse, code): (BP's, LP's common mode against vcm, V)} from the core deck's 'grid_cm' lines, one for
    every grid setting."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "grid_cm":
            continue
        if len(fields) != 5:
            raise SystemExit(f"model bench: unreadable line {line!r}")
        try:
            coarse, code, bp, lp = int(fields[1]), int(fields[2]), float(fields[3]), float(fields[4])
        except ValueError:
            raise SystemExit(f"model bench: unreadable line {line!r}") from None
        if not (math.isfinite(bp) and math.isfinite(lp)):
            raise SystemExit(f"model bench: common mode not finite at coarse {coarse}, code {code}")
        if (coarse, code) in found:
            raise SystemExit(f"model bench: two common-mode lines for coarse {coarse}, code {code}")
        found[coarse, code] = (bp, lp)
    for coarse in (0, 1):
        for code in codes:
            if (coarse, code) not in found:
                raise SystemExit(f"model bench: no common mode at coarse {coarse}, code {code} in the core deck's log")
    return found


def working_settings(common_modes, units, limit):
    """The grid settings of each coarse value below the smallest DAC current (UNITS of each setting) at which
    BP's or LP's common mode lies more than LIMIT from vcm, and the others with the worse of their two
    offsets: the loads and tails lose headroom as the current rises, so a setting at or above the current of
    a lost one is left out too (the operating point there can land anywhere)."""
    kept, left_out = [], {}
    for coarse in sorted({coarse for coarse, _ in common_modes}):
        own = sorted((units[coarse, code], code) for c, code in common_modes if c == coarse)
        lost = [u for u, code in own if max(abs(value) for value in common_modes[coarse, code]) > limit]
        ceiling = min(lost) if lost else float("inf")
        for u, code in own:
            worse = max(abs(value) for value in common_modes[coarse, code])
            if u < ceiling:
                kept.append((coarse, code))
            else:
                left_out[coarse, code] = worse
    return kept, left_out


def grid_codes(dac, codes):
    """The codes whose DAC currents (half cell on) lie nearest to the currents that CODES would give on a
    straight DAC from its least current to its most, ascending and without repeats: CODES themselves for a
    straight DAC, and the currents a miswired DAC can reach where its codes bunch."""
    units = [units_of(dac, code, 1) for code in range(64)]
    low, high = min(units), max(units)
    if not high > low:
        raise SystemExit("model bench: the DAC's current does not change with the code")
    chosen = {min(range(64), key=lambda code: (abs(units[code] - (low + (high - low) * target / 63)), code))
              for target in codes}
    return sorted(chosen)


def units_of(dac, code, half):
    return dac["code_units"][code] + half * dac["half_units"]


def gm_over_id(rows, column, voltage, sign):
    """Mean gm/ID of a diode over the DAC's range: d ln(I) / d V from code 0 to 63."""
    low, high = rows[0, 0], rows[63, 0]
    return math.log(high[column] / low[column]) / (sign * (high[voltage] - low[voltage]))


def device_size(text, name):
    """W and L (um) of device NAME in a netlist text."""
    match = re.search(rf"(?im)^{name}\s[^\n]*?\bW=([0-9.eE+-]+)\s+L=([0-9.eE+-]+)", text)
    if not match:
        raise SystemExit(f"model bench: no W and L of {name} in ip/lawtune_core.spice")
    return float(match[1]), float(match[2])


def pair_offset_record(text, a_n):
    """Each loop pair's input offset sigma (V) and its slice's, from the kit's threshold matching and the
    devices' areas, and the slice's share of the pair's gm when it is on (same L, same density: its share
    of the width)."""
    record = {}
    for name, (pair, slice_pair) in LOOP_PAIRS.items():
        sizes = {device: device_size(text, device) for device in pair + slice_pair}
        if len({length for _, length in sizes.values()}) != 1:
            raise SystemExit(f"model bench: {name}'s pair and slice differ in L; the slice's gm share needs one L")
        sigma = {group: a_n * math.sqrt(sum(1 / (width * length) for width, length in map(sizes.get, devices)))
                 for group, devices in (("pair", pair), ("slice", slice_pair))}
        widths = {group: sum(sizes[device][0] for device in devices) for group, devices in (("pair", pair), ("slice", slice_pair))}
        record[name] = {"pair_sigma_v": sigma["pair"], "slice_sigma_v": sigma["slice"],
                        "slice_share": widths["slice"] / (widths["pair"] + widths["slice"])}
    return record


def tail_mirror_areas(text):
    """Each tail mirror's diode and tail gate areas (W x L, um2) in a core netlist TEXT."""
    return {name: tuple(math.prod(device_size(text, device)) for device in devices)
            for name, devices in TAIL_MIRROR.items()}


def mismatch_record(rows, unit_gmid, matching):
    a_n, a_p = matching["nfet_01v8"], matching["pfet_01v8"]
    gmid_sum = gm_over_id(rows, 0, 6, -1)  # PMOS diode: its gate falls as the current rises
    gmid_tail = {"gm1": gm_over_id(rows, 0, 3, 1), "gm2": gm_over_id(rows, 1, 4, 1), "gin": gm_over_id(rows, 2, 5, 1)}
    with open(os.path.join(ROOT, "ip", "lawtune_core.spice")) as handle:
        core = handle.read()
    areas = tail_mirror_areas(core)
    record = {}
    for name in ("gm1", "gm2", "gin"):
        dac_part = gmid_sum * a_p * math.sqrt(1 / DAC_MIRROR[0] + 1 / DAC_MIRROR[1][name])
        diode, tail = areas[name]
        tail_part = gmid_tail[name] * a_n * math.sqrt(1 / diode + 1 / tail)
        record[f"{name}_sigma"] = math.hypot(dac_part, tail_part)
    record["dac_unit_sigma"] = unit_gmid * a_n / math.sqrt(DAC_UNIT_AREA)
    pair = a_n * math.sqrt(2 / COMP_PAIR_AREA)
    strongarm = a_n * math.sqrt(2 / COMP_STRONGARM_AREA) / COMP_PREAMP_GAIN
    latch = COMP_LATCH_SHARE * a_n * math.sqrt(2 / COMP_LATCH_AREA) / COMP_PREAMP_GAIN
    record["offset_sigma_v"] = math.sqrt(pair ** 2 + strongarm ** 2 + latch ** 2)
    record["pair_offsets"] = pair_offset_record(core, a_n)
    return record


# core

def port(folder, name, setting):
    freq, vectors = measure.read_wrdata(os.path.join(folder, f"{name}{setting}"), ["v(bpp,bpn)", "v(lpp,lpn)"])
    middle = int(np.argmin(abs(freq - F_TONE)))
    if abs(freq[middle] - F_TONE) > 1:
        raise SystemExit(f"model bench: {name}{setting}.dat has no point at 20 MHz")
    return np.array([vectors["v(bpp,bpn)"][middle], vectors["v(lpp,lpn)"][middle]])


def noise_at(folder, name, setting):
    freq, vectors = measure.read_wrdata(os.path.join(folder, f"{name}{setting}"), ["onoise_spectrum"])
    return measure.value_at(freq, vectors["onoise_spectrum"], F_TONE) ** 2


def core_setting(folder, coarse, code, units, kelvin):
    """The core's parameters at 20 MHz from its port responses: the node equations
    (G1 + gin_b P + s(C1 + Cf)) V1 + (gm2 P - s Cf) V2 = I1 and (-gm1 P - s Cf) V1 + (G2 + s(C2 + Cf)) V2 = I2,
    P = 1 / (1 + s/wp), solved exactly at 20 MHz."""
    setting = 100 * coarse + code
    w0 = 2 * math.pi * F_TONE
    impedance = np.column_stack([port(folder, "port_bp", setting), port(folder, "port_lp", setting)])
    admittance = np.linalg.inv(impedance)
    y11, y12, y21, y22 = admittance[0, 0], admittance[0, 1], admittance[1, 0], admittance[1, 1]

    # loop pairs and Cf
    pole_factor = (y12 - y21)
    x = -math.tan(math.atan2(pole_factor.imag, pole_factor.real))
    p = 1 / (1 + 1j * x)
    loop_sum = abs(pole_factor) * math.sqrt(1 + x * x)
    total = y12 + y21
    difference = total.real / p.real
    cf = (difference * p.imag - total.imag) / (2 * w0)
    gm2 = (loop_sum + difference) / 2
    gm1 = (loop_sum - difference) / 2

    # node losses and capacitances
    g2 = y22.real
    c2 = y22.imag / w0 - cf
    g1 = BP_LOSS_OVER_LP * g2
    gin_b = (y11.real - g1) * (1 + x * x)
    c1 = (y11.imag + gin_b * x / (1 + x * x)) / w0 - cf

    # input pair: the source's drive as a current at BP, normal and calibration mode
    inputs = {}
    for mode in ("in", "cal"):
        current = admittance @ port(folder, f"port_{mode}", setting)
        inputs[mode] = current[0]
    x_in = -math.tan(math.atan2(inputs["in"].imag, inputs["in"].real))
    gin_a = abs(inputs["in"]) * math.sqrt(1 + x_in * x_in)
    gin_a_cal = abs(inputs["cal"]) * math.sqrt(1 + x_in * x_in)

    # node noise currents from the two outputs' noise, less the source resistance's share
    four_kt = 4 * BOLTZMANN * kelvin
    drive = port(folder, "port_in", setting)
    source = four_kt * R_SOURCE * abs(drive) ** 2
    outputs = np.array([noise_at(folder, "noise_bp", setting), noise_at(folder, "noise_lp", setting)]) - source
    node = np.linalg.solve(abs(impedance) ** 2, outputs)
    n_loop = node[1] / (four_kt * gm1)
    n_in = (node[0] - four_kt * n_loop * gm2) / (four_kt * (gin_a + gin_b))

    return {"coarse": coarse, "code": code, "units": units, "gm1": gm1, "gm2": gm2, "gin_a": gin_a,
            "gin_a_cal": gin_a_cal, "gin_b": gin_b, "G1": g1, "G2": g2, "C1": c1, "C2": c2, "Cf": cf,
            "pole_hz": F_TONE / x if x > 0 else math.inf, "pole_in_hz": F_TONE / x_in if x_in > 0 else math.inf,
            "n_loop": n_loop, "n_in": n_in}


# the large-signal runs

def large_record(folder, vddd, clock_delay):
    """BP's phase against the source at the tone over the last cycles of each large-signal run, idle and
    running, and BP's amplitude while running; each run's comparator clock and enable are checked to be
    what its name says."""
    period = 1 / F_TONE
    t_start = T_LARGE - CYCLES_LARGE * period
    phases = {}
    for state in ("idle", "running"):
        path = os.path.join(folder, f"large_{state}.dat")
        t, vectors = measure.read_wrdata(path, ["vbp", "vsrc", "v(comp_clk)", "v(comp_en)"])
        window = t >= t_start
        clock, enable = vectors["v(comp_clk)"][window], vectors["v(comp_en)"][window]
        if state == "idle" and (max(clock) > 0.1 * vddd or max(enable) > 0.1 * vddd):
            raise SystemExit(f"model bench: {path}: the comparator is not idle")
        if state == "running":
            if min(enable) < 0.9 * vddd:
                raise SystemExit(f"model bench: {path}: the comparator is not enabled")
            delay = measure.edge_delay(t, vectors["v(comp_clk)"], vddd / 2, period, t_start, T_LARGE)
            if abs(delay - clock_delay) > 0.05e-9:
                raise SystemExit(f"model bench: {path}: the comparator's clock rises {1e9 * delay:.3f} ns after the "
                                 f"tone's zero crossing, not {1e9 * clock_delay:.3f} ns")
        phases[state] = measure.tone_phase(t, vectors["vbp"], vectors["vsrc"], F_TONE, t_start)
    phases["amplitude"] = measure.cycle_amplitude(t, vectors["vbp"], period, T_LARGE)
    return phases


# clock path

def clock_path():
    lines = [line for line in open(os.path.join(ROOT, "ip", "lawtune.spice"))
             if re.match(r"(xclkbuf|xdly\d+|xgate|cwclk|cwdec)\s", line)]
    names = [line.split()[0] for line in lines]
    if len(names) != len(set(names)) or not {"xclkbuf", "xdly1", "xgate", "cwclk", "cwdec"} <= set(names):
        raise SystemExit("model bench: ip/lawtune.spice's clock path has a line twice, or lacks its buffer, "
                         "first delay gate, gate or wires")
    return "".join(re.sub(r"\bvss\b", "0", line) for line in lines)


def sampling_record(folder, vddd):
    t, vectors = measure.read_wrdata(os.path.join(folder, "clock.dat"), ["v(ck)", "v(gclk)", "v(dec)"])
    period = 1 / F_TONE
    pin = measure.edge_delay(t, vectors["v(ck)"], vddd / 2, period, 60e-9, 400e-9)
    gated = measure.edge_delay(t, vectors["v(gclk)"], vddd / 2, period, 60e-9, 400e-9)
    # decision: dec's crossing after each rising edge of the comparator's clock, either direction
    edges = [gated + k * period for k in range(2, 8)]
    level = vddd / 2
    dec = vectors["v(dec)"]
    delays = []
    for edge in edges:
        window = (t > edge) & (t < edge + period / 2)
        index = np.flatnonzero(window[:-1] & ((dec[:-1] - level) * (dec[1:] - level) < 0))
        if index.size == 0:
            raise SystemExit("model bench: the comparator did not decide after a clock edge")
        k = index[0]
        crossing = t[k] + (level - dec[k]) * (t[k + 1] - t[k]) / (dec[k + 1] - dec[k])
        delays.append(crossing - edge)
    # each edge's phase is folded into half a period about the tone's crossings, so the gated clock's
    # delay after the pin is folded back into one period
    return {"delay_s": (gated - pin) % period, "comparator_delay_s": float(np.mean(delays))}


# the lock offset's shares in the model, each in % of 20 MHz with its sign, as the cal bench takes them:
# near fc the bandpass phase at 20 MHz is 2 Q (fc - 20 MHz) / fc, so a phase added to the sample during
# the search (the comparator's clocked input, the clock's delay) moves the lock by minus itself over 2 Q

def lock_offset_shares(record, found, fit):
    search = model.setting_values(record, found.coarse, found.code, 1)
    small = model.core_at(search, cal_mode=True)
    large = model.core_at(search, cal_mode=True, k_df=record.k_df)
    fc_search, _ = model.peak(small)
    lag = -float(np.angle(model.response(small, fc_search)))
    compression = float(np.angle(model.response(small, F_TONE) / model.response(large, F_TONE)))
    fc_half_off, _ = model.peak(model.core_at(model.setting_values(record, found.coarse, found.code, 0)))
    shares = {"lag": 100 * lag / (2 * fit.q),
              "compression": 100 * compression / (2 * fit.q),
              "comp_input": -100 * record.comp_input_rad / (2 * fit.q),
              "clock": -100 * 2 * math.pi * F_TONE * record.delay_s / (2 * fit.q),
              "half": 100 * (fit.fc - fc_half_off) / F_TONE}
    shares["rest"] = 100 * (fit.fc / F_TONE - 1) - sum(shares.values())
    return shares


# transistor calibration at the typical corner

def start_transistor_calibration(folder):
    """The transistors' calibration (the cal bench's lock alone) in a run folder of its own, started beside
    the model's block runs."""
    cal_folder = os.path.join(folder, "cal")
    os.makedirs(cal_folder, exist_ok=True)
    environ = dict(os.environ, SIGNOFF_DIR=cal_folder)
    log = open(os.path.join(cal_folder, "command.log"), "w")
    run = subprocess.Popen([sys.executable, os.path.join(ROOT, "benches", "cal.py"), "--lock"], env=environ,
                           stdout=log, stderr=subprocess.STDOUT, text=True)
    return run, log, cal_folder


def transistor_calibration(started):
    """The started calibration's coarse setting, code and fc, once it has finished."""
    run, log, cal_folder = started
    run.wait()
    log.close()
    if run.returncode != 0:
        raise SystemExit(f"model bench: the transistor calibration failed, see {cal_folder}/command.log")
    with open(os.path.join(cal_folder, "command.log")) as handle:
        values = dict(re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M))
    try:
        return int(values["coarse"]), int(values["code"]), float(values["fc_mhz"]) * 1e6
    except (KeyError, ValueError) as error:
        raise SystemExit(f"model bench: no found setting in the transistor calibration's output: {error}")


def main():
    folder = environment("SIGNOFF_DIR")
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vddd = float(environment("SIGNOFF_VDDD"))
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    cells = bench_run.kit_cells("model bench")

    # at the typical corner the transistors calibrate beside the block runs, on a second thread
    started = start_transistor_calibration(folder) if environment("SIGNOFF_CORNER") == "tt" else None

    # block runs
    log = ngspice(folder, "dac", DAC_DECK.format(header=header, netlist=netlist, diodes=reference_diodes(),
                                                 codes=" ".join(map(str, range(64)))))
    dac, rows, unit_gmid = dac_record(log)
    codes = grid_codes(dac, GRID_CODES)
    print(f"grid_codes = {len(codes)}")
    core_log = ngspice(folder, "core", ANALOG_DECK.format(
        title="the core's port admittances and node noise at every grid setting", header=header, netlist=netlist,
        fixture=FIXTURE, code=0, coarse=0, a_in=0, options=CORE_OPTIONS,
        control=CORE_CONTROL.format(grid_codes=" ".join(map(str, codes)), vddd=f"{vddd:g}")))
    grid_units = {(coarse, code): units_of(dac, code, 1) for coarse in (0, 1) for code in codes}
    kept, left_out = working_settings(grid_common_modes(core_log, codes), grid_units, CM_LIMIT_V)
    print(f"grid_left_out = {len(left_out)}")
    for (coarse, code), worse in left_out.items():
        print(f"grid_left_out_coarse{coarse}_code{code}_cm_mv = {1e3 * worse:.1f}")
    settings = [core_setting(folder, coarse, code, grid_units[coarse, code], kelvin) for coarse, code in sorted(kept)]
    ngspice(folder, "clock", CLOCK_DECK.format(header=header, netlist=netlist, cells=cells, clock_path=clock_path()))

    # the first search's placeholder phases sit at the coarse vote's setting, or at the highest range H
    # setting of the grid below it where the grid stops earlier
    placeholders = [code for coarse, code in kept if coarse == 1 and code <= COARSE_CODE]
    if not placeholders:
        raise SystemExit("model bench: range H keeps no grid setting at or below the coarse vote's code")
    placeholder = max(placeholders)
    record = {"corner": environment("SIGNOFF_CORNER"), "temp_c": kelvin - 273.15, "f_tone_hz": F_TONE,
              "r_source_ohm": R_SOURCE, "sar": {"coarse_code": COARSE_CODE, "votes": VOTES},
              "settings": settings, "dac": dac, "mismatch": mismatch_record(rows, unit_gmid, kit_matching()),
              "sampling": sampling_record(folder, vddd),
              "compression": {"coarse": 1, "code": placeholder, "a_cal_v": A_CAL, "phase_small_rad": 0.0,
                              "phase_large_rad": 0.0},
              "comp_input": {"coarse": 1, "code": placeholder, "phase_idle_rad": 0.0, "phase_running_rad": 0.0}}

    # the loop's compression at the calibration tone and the comparator's clocked input, at the setting
    # the model finds without them
    nominal = model.calibrate(model.load_record(record))
    clock_delay = record["sampling"]["delay_s"]
    large = ANALOG_DECK.format(
        title="BP's phase at the calibration tone, small and large signal, comparator idle and running",
        header=header, netlist=netlist, fixture=FIXTURE, code=nominal.code, coarse=nominal.coarse, a_in=1,
        options="", control=LARGE_CONTROL.format(a_cal=A_CAL, t_large=T_LARGE, clock_delay=f"{clock_delay:.6e}"))
    ngspice(folder, "large", large)
    freq, vectors = measure.read_wrdata(os.path.join(folder, "small.dat"), ["v(bpp,bpn)"])
    phase_small = measure.phase_at(freq, vectors["v(bpp,bpn)"], F_TONE)
    phases = large_record(folder, vddd, clock_delay)
    record["compression"] = {"coarse": nominal.coarse, "code": nominal.code, "a_cal_v": A_CAL,
                             "phase_small_rad": phase_small, "phase_large_rad": phases["idle"]}
    # the comparator samples BP at its clock's edge plus its sampling time (cal.aperture), so the phase
    # it sees while running is BP's plus w0 times that time
    sampling = cal.aperture("model bench", folder, phases["amplitude"], vddd)
    record["comp_input"] = {"coarse": nominal.coarse, "code": nominal.code, "phase_idle_rad": phases["idle"],
                            "phase_running_rad": phases["running"] + 2 * math.pi * F_TONE * sampling,
                            "phase_running_bp_rad": phases["running"], "sampling_s": sampling}
    with open(os.path.join(folder, "record.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    # the model
    loaded = model.load_record(record)
    found = model.calibrate(loaded)
    values = model.setting_values(loaded, found.coarse, found.code, 1)
    core = model.core_at(values)
    fit = model.bandpass(core)
    noise = float(model.input_noise(core, fit.fc, loaded.temp_c, loaded.r_source_ohm, values["n_loop"], values["n_in"]))
    seeds = model.run_seeds(loaded, seeds=SEEDS)
    shares = lock_offset_shares(loaded, found, fit)
    search = model.setting_values(loaded, found.coarse, found.code, 0)
    bp_gains = model.bp_offset_gains(search)
    pair_sigmas = {pair: model.input_offset_sigma(loaded, pair, found.coarse) for pair in model.LOOP_PAIRS}
    np.savetxt(os.path.join(folder, "seeds.dat"), seeds.errors_pct, fmt="%.5f")
    print(f"coarse = {found.coarse}")
    print(f"code = {found.code}")
    print(f"fc_mhz = {fit.fc / 1e6:.4f}")
    print(f"q = {fit.q:.3f}")
    print(f"gain_db = {fit.gain_db:.3f}")
    print(f"noise_nv = {noise * 1e9:.2f}")
    print(f"k_df = {loaded.k_df:.4f}")
    print(f"sampling_delay_ns = {1e9 * record['sampling']['delay_s']:.3f}")
    print(f"comparator_delay_ns = {1e9 * record['sampling']['comparator_delay_s']:.3f}")
    print(f"comp_input_deg = {math.degrees(loaded.comp_input_rad):.3f}")
    print(f"offset_sigma_mv = {1e3 * record['mismatch']['offset_sigma_v']:.3f}")
    for (pair, sigma), gain in zip(pair_sigmas.items(), bp_gains):
        print(f"{pair}_offset_sigma_mv = {1e3 * sigma:.3f}")
        print(f"{pair}_offset_to_bp = {gain:.4f}")
    print(f"offset_total_sigma_mv = {1e3 * model.offset_sigma(loaded, search, found.coarse):.3f}")
    print(f"dac_unit_sigma_pct = {100 * record['mismatch']['dac_unit_sigma']:.3f}")
    for name, share in shares.items():
        print(f"offset_{name}_pct = {share:.3f}")
    print(f"cal_err_pct = {seeds.cal_err_pct:.3f}")
    print(f"cal_err_mean_pct = {seeds.mean_pct:.3f}")
    print(f"cal_err_3sigma_pct = {seeds.three_sigma_pct:.3f}")
    print(f"offset_plus3_err_pct = {seeds.plus3_err_pct:.3f}")
    print(f"offset_minus3_err_pct = {seeds.minus3_err_pct:.3f}")

    # the transistors at the typical corner
    if started:
        cal_coarse, cal_code, cal_fc = transistor_calibration(started)
        print(f"cal_coarse = {cal_coarse}")
        print(f"cal_code = {cal_code}")
        print(f"cal_fc_mhz = {cal_fc / 1e6:.4f}")
        print(f"fc_agree_pct = {100 * abs(found.fc - cal_fc) / cal_fc:.3f}")


if __name__ == "__main__":
    main()
