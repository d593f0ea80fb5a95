"""benches/model.py's readings of its block runs, on records with known answers."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import model as bench  # noqa: E402

lawtune_model = bench.model
KELVIN = 300.15
FREQ = np.array([19e6, 20e6, 21e6])


def write_complex(path, freq, columns):
    names = ["frequency"] + [name for name in columns for _ in (0, 1)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for k, f in enumerate(freq):
            values = [f] + [part for name in columns for part in (columns[name][k].real, columns[name][k].imag)]
            handle.write(" ".join(f"{value:.15e}" for value in values) + "\n")


def write_real(path, freq, name, values):
    with open(path, "w") as handle:
        handle.write(f"frequency {name}\n")
        for f, value in zip(freq, values):
            handle.write(f"{f:.15e} {value:.15e}\n")


# a core whose every figure differs, gm1 above gm2 and a loop pole of 1.3 GHz
TRUTH = {"gm1": 0.80e-3, "gm2": 0.60e-3, "gin_a": 0.070e-3, "gin_b": 0.085e-3, "G2": 8.0e-6, "C1": 5.3e-12,
         "C2": 4.9e-12, "Cf": 0.13e-12, "pole_hz": 1.3e9, "pole_in_hz": 0.25e9, "gin_a_cal": 0.035e-3,
         "n_loop": 3.2, "n_in": 2.7}


def runs_of(folder, truth, setting):
    core = lawtune_model.Core(gm1=truth["gm1"], gm2=truth["gm2"], gin_a=truth["gin_a"], gin_b=truth["gin_b"],
                              G1=bench.BP_LOSS_OVER_LP * truth["G2"], G2=truth["G2"], C1=truth["C1"], C2=truth["C2"],
                              Cf=truth["Cf"], pole_hz=truth["pole_hz"], pole_in_hz=truth["pole_in_hz"])
    y11, y12, y21, y22 = lawtune_model.node_matrix(core, FREQ)
    det = y11 * y22 - y12 * y21
    z = np.array([[y22, -y12], [-y21, y11]]) / det
    lag_in = 1 / (1 + 1j * FREQ / truth["pole_in_hz"])
    drive = {"bp": np.array([1, 0]), "lp": np.array([0, 1])}
    for name, current in drive.items():
        v = z[:, 0] * current[0] + z[:, 1] * current[1]
        write_complex(os.path.join(folder, f"port_{name}{setting}"), FREQ, {"v(bpp,bpn)": v[0], "v(lpp,lpn)": v[1]})
    for name, gin in (("in", truth["gin_a"]), ("cal", truth["gin_a_cal"])):
        v = z[:, 0] * gin * lag_in
        write_complex(os.path.join(folder, f"port_{name}{setting}"), FREQ, {"v(bpp,bpn)": v[0], "v(lpp,lpn)": v[1]})
    four_kt = 4 * bench.BOLTZMANN * KELVIN
    s_bp = four_kt * (truth["n_loop"] * truth["gm2"] + truth["n_in"] * (truth["gin_a"] + truth["gin_b"]))
    s_lp = four_kt * truth["n_loop"] * truth["gm1"]
    h = z[:, 0] * truth["gin_a"] * lag_in
    source = four_kt * bench.R_SOURCE
    for row, name in ((0, "bp"), (1, "lp")):
        density = abs(z[row, 0]) ** 2 * s_bp + abs(z[row, 1]) ** 2 * s_lp + abs(h[row]) ** 2 * source
        write_real(os.path.join(folder, f"noise_{name}{setting}"), FREQ, "onoise_spectrum", np.sqrt(density))


def test_core_setting_recovers_every_figure(tmp_path):
    runs_of(str(tmp_path), TRUTH, 107)
    found = bench.core_setting(str(tmp_path), 1, 7, 25.0, KELVIN)
    assert (found["coarse"], found["code"], found["units"]) == (1, 7, 25.0)
    for name, value in TRUTH.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name
    assert found["G1"] == pytest.approx(bench.BP_LOSS_OVER_LP * TRUTH["G2"], rel=1e-6)


def test_core_setting_gm2_above_gm1(tmp_path):
    truth = dict(TRUTH, gm1=0.55e-3, gm2=0.90e-3)
    runs_of(str(tmp_path), truth, 3)
    found = bench.core_setting(str(tmp_path), 0, 3, 16.0, KELVIN)
    assert found["gm1"] == pytest.approx(0.55e-3, rel=1e-6)
    assert found["gm2"] == pytest.approx(0.90e-3, rel=1e-6)
    assert found["Cf"] == pytest.approx(TRUTH["Cf"], rel=1e-6)


def test_core_setting_without_pole(tmp_path):
    truth = dict(TRUTH, pole_hz=math.inf)
    runs_of(str(tmp_path), truth, 0)
    found = bench.core_setting(str(tmp_path), 0, 0, 13.5, KELVIN)
    assert found["gm1"] == pytest.approx(TRUTH["gm1"], rel=1e-6)
    assert found["pole_hz"] > 1e15


def test_core_setting_missing_run(tmp_path):
    runs_of(str(tmp_path), TRUTH, 5)
    os.remove(os.path.join(str(tmp_path), "noise_lp5"))
    with pytest.raises(ValueError, match="noise_lp5"):
        bench.core_setting(str(tmp_path), 0, 5, 20.0, KELVIN)


def test_core_setting_without_20_mhz(tmp_path):
    runs_of(str(tmp_path), TRUTH, 5)
    path = os.path.join(str(tmp_path), "port_bp5")
    lines = open(path).read().split("\n")
    lines[2] = lines[2].replace("2.000000000000000e+07", "2.010000000000000e+07", 1)
    open(path, "w").write("\n".join(lines))
    with pytest.raises(SystemExit, match="no point at 20 MHz"):
        bench.core_setting(str(tmp_path), 0, 5, 20.0, KELVIN)


# DAC

def dac_log(skip=None, falling=False):
    lines = ["Note: something else"]
    for code in range(64):
        if code == skip:
            continue
        units = 13 + code if not falling else 76 - code
        lines.append(f"dac {code} 0 {units * 1e-6:.6e} {units * 0.75e-6:.6e} {units * 0.1e-6:.6e} "
                     f"{0.58 + 0.0015 * code:.6f} 0.58 0.59 {0.78 - 0.0018 * code:.6f}")
    lines.append("dac_unit 8.6e-06 7.5e-07")
    lines.append(f"dac 0 1 {13.46e-6:.6e} {13.46 * 0.75e-6:.6e} {13.46 * 0.1e-6:.6e} 0.58 0.58 0.59 0.78")
    return "\n".join(lines)


def test_dac_record_units():
    dac, rows, unit_gmid = bench.dac_record(dac_log())
    assert dac["code_units"][0] == pytest.approx(13.0, rel=1e-6)
    assert dac["code_units"][37] == pytest.approx(50.0, rel=1e-6)
    assert dac["half_units"] == pytest.approx(0.46, rel=1e-4)
    assert unit_gmid == pytest.approx(8.6e-6 / 7.5e-7)
    assert bench.units_of(dac, 37, 1) == pytest.approx(50.46, rel=1e-6)


def test_dac_record_missing_code():
    with pytest.raises(SystemExit, match="code 17"):
        bench.dac_record(dac_log(skip=17))


def test_dac_record_falling_current():
    with pytest.raises(SystemExit, match="does not rise"):
        bench.dac_record(dac_log(falling=True))


# clock path and comparator

def clock_record(folder, gate_delay, decision_delay, decide=True):
    t = np.arange(0, 420e-9, 0.01e-9)

    def clock(delay):
        phase = np.mod(t - 20e-9 - delay, 50e-9)
        rise = np.clip(phase / 0.2e-9, 0, 1)
        fall = np.clip((phase - 25e-9) / 0.2e-9, 0, 1)
        return 1.8 * (rise - fall) * (t >= 20e-9 + delay)

    # dec crosses half the supply decision_delay after the comparator clock's own crossing, 0.1 ns into its edge
    start = 20e-9 + gate_delay + 0.1e-9 + decision_delay
    cycles = np.floor((t - start) / 50e-9)
    dec = 1.8 * (np.mod(cycles, 2) == 0) * (t >= start)
    if not decide:
        dec = np.zeros_like(t)
    with open(os.path.join(folder, "clock.dat"), "w") as handle:
        handle.write("time v(ck) v(gclk) v(dec)\n")
        for row in zip(t, clock(0.0), clock(gate_delay), dec):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# the last pair puts the comparator's clock over half a period after the tone's crossing at 20 ns
@pytest.mark.parametrize("gate, decision", [(1.3e-9, 2.5e-9), (2.5e-9, 1.3e-9), (5.1e-9, 1.3e-9)])
def test_sampling_record(tmp_path, gate, decision):
    clock_record(str(tmp_path), gate, decision)
    found = bench.sampling_record(str(tmp_path), 1.8)
    assert found["delay_s"] == pytest.approx(gate, abs=0.02e-9)
    assert found["comparator_delay_s"] == pytest.approx(decision, abs=0.02e-9)


def test_sampling_record_without_decisions(tmp_path):
    clock_record(str(tmp_path), 1.3e-9, 2.5e-9, decide=False)
    with pytest.raises(SystemExit, match="did not decide"):
        bench.sampling_record(str(tmp_path), 1.8)


# the lock offset's shares

def test_lock_offset_shares_of_an_ideal_loop():
    # the linear record: ideal loops, Q 10, fc = 20 MHz u / 50.3; with a 1 ns sampling delay the search keeps
    # code 37 (u = 50 with the half cell off), and the half cell adds 0.5 units
    from test_model import linear_record

    data = linear_record(50.3)
    data["sampling"] = {"delay_s": 1e-9, "comparator_delay_s": 3e-9}
    record = lawtune_model.Record(data, "linear")
    found = lawtune_model.calibrate(record)
    assert (found.coarse, found.code) == (0, 36)
    fit = lawtune_model.bandpass(lawtune_model.core_at(lawtune_model.setting_values(record, 0, 36, 1)))
    shares = bench.lock_offset_shares(record, found, fit)
    assert shares["lag"] == pytest.approx(0.0, abs=1e-6)
    assert shares["compression"] == pytest.approx(0.0, abs=1e-9)
    assert shares["clock"] == pytest.approx(-100 * 2 * math.pi * 20e6 * 1e-9 / 20, rel=1e-3)
    assert shares["half"] == pytest.approx(100 * 0.5 / 50.3, rel=1e-3)
    total = 100 * (49.5 / 50.3 - 1)
    assert sum(shares.values()) == pytest.approx(total, rel=1e-6)


def test_lock_offset_shares_of_the_clocked_comparator():
    # a lag of 0.3 rad while the comparator runs: the search keeps code 38 (see test_model) and the share is
    # +0.3 / (2 Q), the lock high
    from test_model import linear_record

    data = linear_record(50.3)
    data["comp_input"].update(phase_idle_rad=0.2, phase_running_rad=-0.1)
    record = lawtune_model.Record(data, "linear")
    found = lawtune_model.calibrate(record)
    assert (found.coarse, found.code) == (0, 38)
    fit = lawtune_model.bandpass(lawtune_model.core_at(lawtune_model.setting_values(record, 0, 38, 1)))
    shares = bench.lock_offset_shares(record, found, fit)
    assert shares["comp_input"] == pytest.approx(100 * 0.3 / (2 * fit.q), rel=1e-9)
    assert fit.q == pytest.approx(10.0, rel=1e-3)
    assert sum(shares.values()) == pytest.approx(100 * (51.5 / 50.3 - 1), rel=1e-6)


# the loop pairs' offsets

CORE_LINES = """XM1P  lpn bpp s1 vss sky130_fd_pr__nfet_01v8 W=45 L=2 nf=8 ad=6.525 as=8.1562 pd=47.32 ps=59.15 $ pair
XM1N  lpp bpn s1 vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=8 ad=6.525 as=8.1562 pd=47.32 ps=59.15
XM1SP lpn bpp s1s vss sky130_fd_pr__nfet_01v8 W=22.5 L=2 nf=4 ad=3.2625 as=4.8937 pd=23.66 ps=35.49
XM1SN lpp bpn s1s vss sky130_fd_pr__nfet_01v8 W=22.5 L=2 nf=4 ad=3.2625 as=4.8937 pd=23.66 ps=35.49
XM2P  bpp lpp s2 vss sky130_fd_pr__nfet_01v8 W=30 L=2 nf=8 ad=4.872 as=6.09 pd=35.92 ps=44.9
XM2N  bpn lpn s2 vss sky130_fd_pr__nfet_01v8 W=45 L=2 nf=8 ad=4.872 as=6.09 pd=35.92 ps=44.9
XM2SP bpp lpp s2s vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=4 ad=2.436 as=3.654 pd=17.96 ps=26.94
XM2SN bpn lpn s2s vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=4 ad=2.436 as=3.654 pd=17.96 ps=26.94
"""


def test_pair_offset_record_areas():
    # 3.356 mV um: Gm1's pair sqrt(1/90 + 1/60), its slice sqrt(2/45), slice share 45/120; Gm2 the same pair
    # with its devices swapped, slice 20 of 95
    found = bench.pair_offset_record(CORE_LINES, 3.356e-3)
    assert found["gm1"]["pair_sigma_v"] == pytest.approx(3.356e-3 * math.sqrt(1 / 90 + 1 / 60), rel=1e-12)
    assert found["gm2"]["pair_sigma_v"] == pytest.approx(found["gm1"]["pair_sigma_v"], rel=1e-12)
    assert found["gm1"]["slice_sigma_v"] == pytest.approx(3.356e-3 * math.sqrt(2 / 45), rel=1e-12)
    assert found["gm1"]["slice_share"] == pytest.approx(45 / 120, rel=1e-12)
    assert found["gm2"]["slice_share"] == pytest.approx(20 / 95, rel=1e-12)


def test_pair_offset_record_of_the_core():
    # Gm1's pair is 45 um x 2 um a side: 3.356 mV um sqrt(2 / 90 um^2) = 0.500 mV
    text = open(os.path.join(HERE, "..", "ip", "lawtune_core.spice")).read()
    found = bench.pair_offset_record(text, 3.356e-3)
    assert found["gm1"]["pair_sigma_v"] == pytest.approx(0.5003e-3, rel=1e-3)
    # its slice is a quarter of it: 11.25 / (45 + 11.25) of the width in range H
    assert found["gm1"]["slice_share"] == pytest.approx(0.2, rel=1e-9)


def test_tail_mirror_areas_of_the_core():
    # XMD1 162 x 1 um and XMT1 1620 x 1 um; Gm2's three quarters of them; GmIn's 5.4 and 54 um at L = 1
    text = open(os.path.join(HERE, "..", "ip", "lawtune_core.spice")).read()
    areas = bench.tail_mirror_areas(text)
    assert areas["gm1"] == pytest.approx((162, 1620), rel=1e-9)
    assert areas["gm2"] == pytest.approx((121.5, 1215), rel=1e-9)
    assert areas["gin"] == pytest.approx((5.4, 54), rel=1e-9)
    with pytest.raises(SystemExit, match="XMT2"):
        bench.tail_mirror_areas(text.replace("XMT2 ", "XMT9 "))


def test_pair_offset_record_refuses_a_missing_device_or_two_lengths():
    with pytest.raises(SystemExit, match="XM2SN"):
        bench.pair_offset_record(CORE_LINES.replace("XM2SN", "XM2SX"), 3.356e-3)
    with pytest.raises(SystemExit, match="differ in L"):
        bench.pair_offset_record(CORE_LINES.replace("W=22.5 L=2", "W=22.5 L=3", 1), 3.356e-3)


# the large-signal runs, comparator idle and running

def large_run(folder, state, phase, clock_delay=1.0e-9, clocked=None, enabled=None, amplitude=0.04):
    t = np.arange(0, bench.T_LARGE + 0.05e-9, 0.1e-9)
    clocked = state == "running" if clocked is None else clocked
    enabled = state == "running" if enabled is None else enabled
    cycle = np.mod(t - clock_delay + 0.1e-9, 50e-9)
    clock = 1.8 * np.clip(cycle / 0.2e-9, 0, 1) * (cycle < 25e-9) if clocked else np.zeros_like(t)
    with open(os.path.join(folder, f"large_{state}.dat"), "w") as handle:
        handle.write("time vbp vsrc v(comp_clk) v(comp_en)\n")
        for row in zip(t, amplitude * np.sin(2 * math.pi * 20e6 * t + phase), 0.1 * np.sin(2 * math.pi * 20e6 * t),
                       clock, np.full_like(t, 1.8 * enabled)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("idle, running, amplitude", [(-0.28, -0.40, 0.028), (-0.40, -0.28, 0.056)])
def test_large_record_phases(tmp_path, idle, running, amplitude):
    large_run(str(tmp_path), "idle", idle)
    large_run(str(tmp_path), "running", running, amplitude=amplitude)
    phases = bench.large_record(str(tmp_path), 1.8, 1.0e-9)
    assert phases["idle"] == pytest.approx(idle, abs=1e-4)
    assert phases["running"] == pytest.approx(running, abs=1e-4)
    assert phases["amplitude"] == pytest.approx(amplitude, rel=1e-3)


@pytest.mark.parametrize("state, change, message", [
    ("idle", {"clocked": True}, "not idle"),
    ("idle", {"enabled": True}, "not idle"),
    ("running", {"enabled": False}, "not enabled"),
    ("running", {"clocked": False}, "rising edges"),
    ("running", {"clock_delay": 1.5e-9}, "1.500 ns after"),
])
def test_large_record_checks_the_comparator(tmp_path, state, change, message):
    for name in ("idle", "running"):
        large_run(str(tmp_path), name, -0.3, **(change if name == state else {}))
    with pytest.raises((SystemExit, ValueError), match=message):
        bench.large_record(str(tmp_path), 1.8, 1.0e-9)


def test_large_record_missing_run(tmp_path):
    large_run(str(tmp_path), "idle", -0.3)
    with pytest.raises(ValueError, match="large_running.dat"):
        bench.large_record(str(tmp_path), 1.8, 1.0e-9)


CM_LOG = """Note: op done
grid_cm 0 0 0.012 -0.004
grid_cm 0 8 0.35 0.02
grid_cm 0 16 0.03 0.02
grid_cm 1 0 -0.003 -0.05
grid_cm 1 8 0.05 0.099
grid_cm 1 16 0.02 -0.15
"""


def test_grid_common_modes_read():
    found = bench.grid_common_modes(CM_LOG, [0, 8, 16])
    assert found[0, 8] == (0.35, 0.02)
    assert found[1, 16] == (0.02, -0.15)
    assert len(found) == 6


@pytest.mark.parametrize("log", [CM_LOG.replace("grid_cm 1 8 0.05 0.099\n", ""),
                                 CM_LOG.replace("0.099", "nan"),
                                 CM_LOG.replace("0.099", "x"),
                                 CM_LOG.replace("grid_cm 1 8 0.05 0.099", "grid_cm 1 8 0.05"),
                                 CM_LOG + "grid_cm 0 0 0.0 0.0\n"])
def test_grid_common_modes_bad(log):
    with pytest.raises(SystemExit):
        bench.grid_common_modes(log, [0, 8, 16])


UNITS = {(coarse, code): 13 + code for coarse in (0, 1) for code in (0, 8, 16)}


def test_working_settings_either_node_and_sign():
    found = bench.grid_common_modes(CM_LOG, [0, 8, 16])
    kept, left_out = bench.working_settings(found, UNITS, 0.1)
    # BP high at (0, 8): (0, 16), of more current, goes too; LP low at (1, 16); LP at 99 mV at (1, 8) is kept
    assert kept == [(0, 0), (1, 0), (1, 8)]
    assert left_out == {(0, 8): pytest.approx(0.35), (0, 16): pytest.approx(0.03), (1, 16): pytest.approx(0.15)}
    kept, left_out = bench.working_settings(found, UNITS, 0.4)
    assert len(kept) == 6 and not left_out


def test_working_settings_by_current_not_code():
    # a DAC whose code 8 gives less current than code 0 (a miswired cell): the lost setting (0, 8) is the
    # one of least current, so range L keeps nothing at or above its current
    found = bench.grid_common_modes(CM_LOG, [0, 8, 16])
    units = dict(UNITS)
    units[0, 8] = 10
    kept, left_out = bench.working_settings(found, units, 0.1)
    assert (0, 0) not in kept and (0, 16) not in kept
    assert set(left_out) == {(0, 0), (0, 8), (0, 16), (1, 16)}


def straight_dac():
    return {"code_units": [13.0 + code for code in range(64)], "half_units": 0.46}


def test_grid_codes_straight_dac():
    assert bench.grid_codes(straight_dac(), bench.GRID_CODES) == [0, 8, 16, 24, 32, 40, 48, 56, 63]


def test_grid_codes_follow_a_bunched_dac():
    # the 32-unit cell switched by code bit 4: codes 32 to 47 give code 0 to 15's currents, 16 to 31 and
    # 48 to 63 carry both cells; the grid holds currents between 13 and 28 units and above 61
    dac = straight_dac()
    dac["code_units"] = [13.0 + (code & 15) + (48 if code & 16 else 0) for code in range(64)]
    codes = bench.grid_codes(dac, bench.GRID_CODES)
    units = [dac["code_units"][code] for code in codes]
    assert min(units) == 13.0 and max(units) == 76.0
    assert codes == [0, 8, 15, 16, 24, 31]
    assert units == [13.0, 21.0, 28.0, 61.0, 69.0, 76.0]


def test_grid_codes_flat_dac_fails():
    dac = straight_dac()
    dac["code_units"] = [20.0] * 64
    with pytest.raises(SystemExit):
        bench.grid_codes(dac, bench.GRID_CODES)
