"""model/lawtune_model.py on hand-worked cases and made-up records."""
import copy
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "model", "lawtune_model.py")
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import lawtune_model as model  # noqa: E402

F0 = 20e6
FOUR_KT_27C = 4 * 1.380649e-23 * 300.15

# linear record: gm = g0 r u, r = 1 at coarse 0 and 1.6 at coarse 1, ideal loop with C1 = C2, so
# fc = 20 MHz r u / u_target, Q = gm / gin_b = 10, unity gain (half that in calibration mode)
C = 2e-12
Q = 10.0
RANGE_H = 1.6
G_TARGET = 2 * math.pi * F0 * C


def linear_record(u_target=50.3):
    settings = []
    for coarse in (0, 1):
        for code in list(range(0, 64, 4)) + [63]:
            units = 13 + code + 0.5
            gm = G_TARGET * (RANGE_H if coarse else 1.0) * units / u_target
            settings.append({"coarse": coarse, "code": code, "units": units,
                             "gm1": gm, "gm2": gm, "gin_a": gm / Q, "gin_a_cal": gm / (2 * Q), "gin_b": gm / Q,
                             "G1": 0.0, "G2": 0.0, "C1": C, "C2": C, "Cf": 0.0,
                             "pole_hz": None, "pole_in_hz": None, "n_loop": 1.0, "n_in": 1.0})
    return {"corner": "tt", "temp_c": 27.0, "f_tone_hz": F0, "r_source_ohm": 1000.0,
            "sar": {"coarse_code": 20, "votes": 8},
            "settings": settings,
            "dac": {"code_units": [13.0 + code for code in range(64)], "half_units": 0.5},
            "mismatch": {"dac_unit_sigma": 0.0, "gm1_sigma": 0.0, "gm2_sigma": 0.0, "gin_sigma": 0.0,
                         "offset_sigma_v": 0.0,
                         "pair_offsets": {pair: {"pair_sigma_v": 0.0, "slice_sigma_v": 0.0, "slice_share": 1 / 3}
                                          for pair in ("gm1", "gm2")}},
            "sampling": {"delay_s": 0.0, "comparator_delay_s": 0.0},
            "compression": {"coarse": 0, "code": 37, "a_cal_v": 0.1, "phase_small_rad": 0.2, "phase_large_rad": 0.2},
            "comp_input": {"coarse": 0, "code": 37, "phase_idle_rad": 0.2, "phase_running_rad": 0.2}}


def record_of(data):
    return model.Record(data, "linear")


def ideal_loop(C1=1e-12, C2=2e-12, **changes):
    return model.replace(model.Core(gm1=200e-6, gm2=100e-6, gin_a=10e-6, gin_b=10e-6, G1=0.0, G2=0.0,
                                    C1=C1, C2=C2, Cf=0.0), **changes)


# ideal two-integrator loop

@pytest.mark.parametrize("C1, C2, q", [(1e-12, 2e-12, 10.0), (2e-12, 1e-12, 20.0)])
def test_ideal_loop_fc_q_gain(C1, C2, q):
    # w0 = sqrt(gm1 gm2 / (C1 C2)) = sqrt(2e-8 / 2e-24) = 1e8 rad/s, Q = w0 C1 / gin_b,
    # gain at fc = gin_a / gin_b
    core = ideal_loop(C1, C2, gin_a=5e-6)
    fit = model.bandpass(core)
    assert fit.fc == pytest.approx(1e8 / (2 * math.pi), abs=1.0)
    assert fit.q == pytest.approx(q, rel=1e-3)
    assert fit.gain_db == pytest.approx(20 * math.log10(0.5), abs=1e-4)


def test_loop_pole_raises_q():
    # each integrator lags by w0 / wp = 0.01, so 1/Q falls by 0.02: Q = 1 / (0.1 - 0.02) = 12.5
    f0 = 1e8 / (2 * math.pi)
    assert model.bandpass(ideal_loop(pole_hz=100 * f0)).q == pytest.approx(12.5, rel=3e-3)
    assert model.bandpass(ideal_loop(pole_hz=math.inf)).q == pytest.approx(10.0, rel=1e-6)


def test_input_pole_lowers_gain_only():
    # |1 / (1 + j 0.1)| at fc: -10 log10(1.01) = -0.0432 dB, fc and Q barely move
    f0 = 1e8 / (2 * math.pi)
    fit = model.bandpass(ideal_loop(pole_in_hz=10 * f0))
    assert fit.gain_db == pytest.approx(-0.04321, abs=2e-4)
    assert fit.fc == pytest.approx(f0, rel=1e-4)
    assert fit.q == pytest.approx(10.0, rel=1e-3)


# Cf terms against the plan

# G1 + gin_b = 10 uS, G2 = 2 uS, C1 = 1 pF, C2 = 2 pF, Cf = 0.5 pF:
# a2 = 1p 2p + 0.5p (1p + 2p) = 3.5e-24
# a1 = 10u 2.5p + 2u 1.5p +- 0.5p (gm2 - gm1) = 25e-18 + 3e-18 +- 0.5p (gm2 - gm1)
# a0 = 10u 2u + gm1 gm2 = 2e-11 + 6e-9
@pytest.mark.parametrize("gm1, gm2, crossed, a1", [
    (100e-6, 60e-6, False, 8e-18),
    (60e-6, 100e-6, False, 48e-18),
    (100e-6, 60e-6, True, 48e-18),
    (60e-6, 100e-6, True, 8e-18),
])
def test_cf_terms(gm1, gm2, crossed, a1):
    core = model.Core(gm1=gm1, gm2=gm2, gin_a=7e-6, gin_b=9e-6, G1=1e-6, G2=2e-6,
                      C1=1e-12, C2=2e-12, Cf=0.5e-12, cf_crossed=crossed)
    a2, a0 = 3.5e-24, 6.02e-9
    assert model.denominator(core) == pytest.approx((a2, a1, a0), rel=1e-12, abs=0)
    f = np.array([1e6, 10e6, 30e6])
    s = 2j * np.pi * f
    plan = a2 * s ** 2 + a1 * s + a0
    assert np.allclose(model.determinant(core, f), plan, rtol=1e-12, atol=0)
    assert np.allclose(model.response(core, f), 7e-6 * (2e-6 + s * 2.5e-12) / plan, rtol=1e-12, atol=0)


def test_poles_on_the_transconductors():
    # gm1, gm2 and gin_b through p = 1 / (1 + s / 2 pi 1 GHz), gin_a through 1 / (1 + s / 2 pi 0.5 GHz)
    core = model.Core(gm1=100e-6, gm2=60e-6, gin_a=7e-6, gin_b=9e-6, G1=1e-6, G2=2e-6,
                      C1=1e-12, C2=2e-12, Cf=0.5e-12, pole_hz=1e9, pole_in_hz=0.5e9)
    s = 2j * math.pi * 20e6
    p = 1 / (1 + s / (2 * math.pi * 1e9))
    p_in = 1 / (1 + s / (2 * math.pi * 0.5e9))
    d = ((1e-6 + 9e-6 * p + s * 1.5e-12) * (2e-6 + s * 2.5e-12)
         + (60e-6 * p - s * 0.5e-12) * (100e-6 * p + s * 0.5e-12))
    assert model.determinant(core, 20e6) == pytest.approx(d, rel=1e-12, abs=0)
    assert model.response(core, 20e6) == pytest.approx(7e-6 * p_in * (2e-6 + s * 2.5e-12) / d, rel=1e-12, abs=0)


def test_denominator_refuses_poles():
    with pytest.raises(ValueError, match="pole_hz"):
        model.denominator(ideal_loop(pole_hz=1e9))


# noise

@pytest.mark.parametrize("C1, C2, conductance", [(1e-12, 2e-12, 345e-6), (2e-12, 1e-12, 645e-6)])
def test_ideal_loop_noise(C1, C2, conductance):
    # At w0 = 1e8: D = j w0 gin_b C2, Z11 = 1 / gin_b, |Z12| = gm2 / (w0 C2 gin_b), |H| = gin_a / gin_b = 0.5.
    # Input-referred: 4kT [n_loop gm2 + n_in (gin_a + gin_b) + n_loop gm1 gm2^2 / (w0 C2)^2] / gin_a^2
    # + 4kT r_source, where gm1 gm2^2 / (w0 C2)^2 = gm2 C1 / C2. With n_loop = 2, n_in = 3, gin_a = 5 uS:
    # C1 = 1p, C2 = 2p: 200u + 45u + 100u = 345 uS; C1 = 2p, C2 = 1p: 200u + 45u + 400u = 645 uS.
    core = ideal_loop(C1, C2, gin_a=5e-6)
    expected = math.sqrt(FOUR_KT_27C * (conductance / 25e-12 + 1000.0))
    f0 = 1e8 / (2 * math.pi)
    assert model.input_noise(core, f0, 27.0, 1000.0, 2.0, 3.0) == pytest.approx(expected, rel=1e-9, abs=0)
    fc = model.bandpass(core).fc
    assert model.input_noise(core, fc, 27.0, 1000.0, 2.0, 3.0) == pytest.approx(expected, rel=1e-6, abs=0)


def test_noise_follows_temperature():
    core = ideal_loop()
    f0 = 1e8 / (2 * math.pi)
    ratio = model.input_noise(core, f0, 127.0, 1000.0, 2.0, 3.0) / model.input_noise(core, f0, 27.0, 1000.0, 2.0, 3.0)
    assert ratio == pytest.approx(math.sqrt(400.15 / 300.15), rel=1e-9)


# DAC units and the grid

def test_dac_units_measured_code_and_cell_errors():
    data = linear_record()
    data["dac"]["code_units"][0b100101] = 49.7
    record = record_of(data)
    assert model.dac_units(record, 0b100101, 1) == pytest.approx(49.7 + 0.5)
    errors = model.Mismatch(fixed=0.01, bits=(0.02, 0.5, 0.03, 0.5, 0.5, -0.01), half=0.1, gm1=0.0, gm2=0.0, gin=0.0)
    # 49.7 + 13 x 0.01 + 1 x 0.02 + 4 x 0.03 - 32 x 0.01 + 0.5 x 1.1, bits 1, 3, 4 clear
    assert model.dac_units(record, 0b100101, 1, errors) == pytest.approx(50.2, rel=1e-12)
    assert model.dac_units(record, 0b100101, 0, errors) == pytest.approx(49.65, rel=1e-12)


def test_mismatch_draws_scale_with_cells():
    data = linear_record()
    data["mismatch"].update(dac_unit_sigma=0.04, gm1_sigma=0.01, gm2_sigma=0.02, gin_sigma=0.03)
    data["mismatch"]["pair_offsets"] = {"gm1": {"pair_sigma_v": 5e-4, "slice_sigma_v": 7e-4, "slice_share": 1 / 3},
                                        "gm2": {"pair_sigma_v": 6e-4, "slice_sigma_v": 9e-4, "slice_share": 1 / 3}}
    record = record_of(data)
    rng = np.random.default_rng(7)
    draws = [model.draw_mismatch(record, rng) for _ in range(8000)]
    measured = {
        "fixed": np.std([d.fixed for d in draws]),
        "bit0": np.std([d.bits[0] for d in draws]),
        "bit5": np.std([d.bits[5] for d in draws]),
        "half": np.std([d.half for d in draws]),
        "gm1": np.std([d.gm1 for d in draws]),
        "gm2": np.std([d.gm2 for d in draws]),
        "gin": np.std([d.gin for d in draws]),
        "gm1_pair_v": np.std([d.gm1_pair_v for d in draws]),
        "gm1_slice_v": np.std([d.gm1_slice_v for d in draws]),
        "gm2_pair_v": np.std([d.gm2_pair_v for d in draws]),
        "gm2_slice_v": np.std([d.gm2_slice_v for d in draws]),
    }
    expected = {"fixed": 0.04 / math.sqrt(13), "bit0": 0.04, "bit5": 0.04 / math.sqrt(32),
                "half": 0.04 / math.sqrt(2), "gm1": 0.01, "gm2": 0.02, "gin": 0.03,
                "gm1_pair_v": 5e-4, "gm1_slice_v": 7e-4, "gm2_pair_v": 6e-4, "gm2_slice_v": 9e-4}
    for name, sigma in expected.items():
        assert measured[name] == pytest.approx(sigma, rel=0.05), name


def test_pair_mismatch_moves_its_own_parameters():
    record = record_of(linear_record())
    errors = model.Mismatch(fixed=0.0, bits=(0.0,) * 6, half=0.0, gm1=0.01, gm2=-0.02, gin=0.03)
    values = model.setting_values(record, 0, 32, 1, errors)
    g0 = G_TARGET / 50.3
    assert values["gm1"] == pytest.approx(g0 * 45.5 * 1.01, rel=1e-12, abs=0)
    assert values["gm2"] == pytest.approx(g0 * 45.5 * 0.98, rel=1e-12, abs=0)
    assert values["gin_b"] == pytest.approx(g0 * 45.5 * 1.03 / Q, rel=1e-12, abs=0)
    assert values["gin_a_cal"] == pytest.approx(g0 * 45.5 * 1.03 / (2 * Q), rel=1e-12, abs=0)


def test_grid_drops_a_repeated_current():
    # code 44 measured at code 40's current, with a gm that would bend the curve
    data = linear_record()
    repeated = next(s for s in data["settings"] if s["coarse"] == 0 and s["code"] == 44)
    repeated["units"] = 53.5 + 0.03
    repeated["gm1"] *= 1.5
    record = record_of(data)
    assert model.setting_values(record, 0, 42, 1)["gm1"] == pytest.approx(G_TARGET * 55.5 / 50.3, rel=1e-12, abs=0)
    assert model.setting_values(record, 0, 40, 1)["gm1"] == pytest.approx(G_TARGET * 53.5 / 50.3, rel=1e-12, abs=0)


def test_grid_pole_as_reciprocal(tmp_path):
    # 1 GHz at code 40, none (Infinity in the file) at 36 and 44: PCHIP has zero slope at all three, so
    # the reciprocal midway is half of 1 ns and the pole reads 2 GHz; the other settings have null
    data = linear_record()
    for setting in data["settings"]:
        if setting["coarse"] == 0 and setting["code"] in (36, 44):
            setting["pole_hz"] = math.inf
        if setting["coarse"] == 0 and setting["code"] == 40:
            setting["pole_hz"] = 1e9
    path = tmp_path / "poles.json"
    path.write_text(json.dumps(data))
    record = model.load_record(str(path))
    assert model.setting_values(record, 0, 40, 1)["pole_hz"] == pytest.approx(1e9, rel=1e-12)
    assert model.setting_values(record, 0, 42, 1)["pole_hz"] == pytest.approx(2e9, rel=1e-12)
    assert model.setting_values(record, 0, 44, 1)["pole_hz"] is None
    assert model.setting_values(record, 1, 40, 1)["pole_hz"] is None


def test_grid_extrapolates_then_refuses():
    # the grid ends at u = 76.5: straight on to 76.5 1.25 = 95.625, refused beyond; at the low end,
    # down to 13.5 0.75 = 10.125
    record = record_of(linear_record())
    low = model.setting_values(record, 0, 0, 0)
    assert low["gm1"] == pytest.approx(G_TARGET * 13 / 50.3, rel=1e-12, abs=0)
    within = model.Mismatch(0.0, (0.0,) * 6, 0.0, gm1=0.24, gm2=0.0, gin=0.0)
    assert model.setting_values(record, 0, 63, 1, within)["gm1"] == pytest.approx(G_TARGET * 76.5 * 1.24 / 50.3,
                                                                                 rel=1e-12, abs=0)
    beyond = model.Mismatch(0.0, (0.0,) * 6, 0.0, gm1=0.26, gm2=0.0, gin=0.0)
    with pytest.raises(model.GridError, match="coarse 0"):
        model.setting_values(record, 0, 63, 1, beyond)
    assert model.setting_values(record, 0, 0, 0, model.Mismatch(-0.1, (0.0,) * 6, 0.0, 0.0, 0.0, 0.0))["gm1"] == \
        pytest.approx(G_TARGET * 11.7 / 50.3, rel=1e-12, abs=0)
    with pytest.raises(model.GridError, match="coarse 0"):
        model.setting_values(record, 0, 0, 0, model.Mismatch(-0.3, (0.0,) * 6, 0.0, 0.0, 0.0, 0.0))


# calibration on the linear record

def test_calibration_reads_trials_above_the_grid_as_fc_above():
    # range L's grid cut at code 24 (u 37.5; straight on to 37.5 1.25 = 46.875). The full grid finds
    # code 37 (see below); here trial 32 (u 45) is inside and kept, 48, 40, 36 and 34 (u 61, 53, 49, 47)
    # lie beyond and read as fc above, 33 (u 46) is kept: code 33
    data = linear_record(50.3)
    data["settings"] = [setting for setting in data["settings"] if setting["coarse"] == 1 or setting["code"] <= 24]
    data["compression"]["code"] = data["comp_input"]["code"] = 20
    found = model.calibrate(record_of(data))
    assert (found.coarse, found.code) == (0, 33)
    assert model.calibrate(record_of(linear_record(50.3))).code == 37


def test_calibration_refuses_trials_below_the_grid():
    # range L's grid from code 40 (u 53.5, straight down to 40.125); 20 MHz at u 30: trial 32 (u 45) reads
    # fc above, trial 16 (u 29) lies below the grid, which the record cannot answer
    data = linear_record(30.0)
    data["settings"] = [setting for setting in data["settings"] if setting["coarse"] == 1 or setting["code"] >= 40]
    data["compression"]["code"] = data["comp_input"]["code"] = 48
    with pytest.raises(model.GridError, match="coarse 0"):
        model.calibrate(record_of(data))


def test_calibration_range_l():
    # coarse trial: range H at code 20, u = 33, fc = 20 MHz 1.6 33 / 50.3 = 20.99 MHz: dec = 1, coarse 0.
    # Codes kept while 13 + code <= 50.3: 32 keep, 48 no, 40 no, 36 keep, 38 no, 37 keep: code 37;
    # half on: u = 50.5, fc = 20 MHz 50.5 / 50.3.
    found = model.calibrate(record_of(linear_record(50.3)))
    assert (found.coarse, found.code) == (0, 37)
    assert found.fc == pytest.approx(20e6 * 50.5 / 50.3, abs=2.0)
    assert found.error_pct == pytest.approx(100 * (50.5 / 50.3 - 1), abs=1e-5)


def test_record_from_its_dict():
    assert model.calibrate(model.load_record(linear_record(50.3))).code == 37


def test_calibration_range_h():
    # coarse trial: 1.6 33 = 52.8 <= 59: keep range H. Codes kept while 1.6 (13 + code) <= 59, code <= 23.875:
    # 32 no, 16 keep, 24 no, 20 keep, 22 keep, 23 keep: code 23; half on: fc = 20 MHz 1.6 36.5 / 59.
    found = model.calibrate(record_of(linear_record(59.0)))
    assert (found.coarse, found.code) == (1, 23)
    assert found.error_pct == pytest.approx(100 * (1.6 * 36.5 / 59 - 1), abs=1e-5)


def test_positive_offset_locks_low():
    # BP = a_cal |H_cal| sin(arg H_cal) = -0.025 sin(2 atan(Q (1/rho - rho))), rho = u / 50.3:
    # code 37 (u = 50) -5.9 mV, code 36 (u = 49) -20.5 mV, code 38 (u = 51) +12.8 mV, code 48 (u = 61) +12.1 mV
    record = record_of(linear_record(50.3))
    assert model.calibrate(record, offset_v=0.010).code == 36
    assert model.calibrate(record, offset_v=-0.010).code == 37
    assert model.calibrate(record, offset_v=0.010).error_pct == pytest.approx(100 * (49.5 / 50.3 - 1), abs=1e-5)


def test_large_negative_offset_takes_far_trials():
    # -15 mV outweighs BP at every trial above 20 MHz from code 48 up (12.1 mV at 48, less further out):
    # 32, 48, 56, 60, 62 and 63 are all kept
    record = record_of(linear_record(50.3))
    assert model.calibrate(record, offset_v=-0.015).code == 63


def test_late_sampling_locks_low():
    # tau = 1.2 ns: w0 tau = 0.151 rad lifts code 37's phase, -0.119 rad, above zero and leaves
    # code 36's, -0.482 rad, below; 0.6 ns (0.075 rad) does not
    data = linear_record(50.3)
    data["sampling"] = {"delay_s": 1.2e-9, "comparator_delay_s": 0.0}
    assert model.calibrate(record_of(data)).code == 36
    data["sampling"] = {"delay_s": 0.6e-9, "comparator_delay_s": 0.0}
    assert model.calibrate(record_of(data)).code == 37


def test_decision_delay_does_not_move_the_sample():
    # the comparator's decision delay comes after its sampling edge
    data = linear_record(50.3)
    data["sampling"] = {"delay_s": 0.6e-9, "comparator_delay_s": 20e-9}
    assert model.calibrate(record_of(data)).code == 37


def test_dead_msb_cell_misses_the_target():
    # the MSB cell switched by code4: bit 4 gives 48 units, bit 5 none. Range L (coarse trial at u = 65.5
    # times 1.6 is high); 32 reads u = 13 and is kept, 48 reads 61 and is cleared, then 8, 4, 2, 1 are
    # kept: code 47, u = 13 + 15 + 0.5 with the half cell, 43 % below 20 MHz
    data = linear_record(50.3)
    data["dac"]["code_units"] = [13.0 + (code & 15) + 48 * (code >> 4 & 1) for code in range(64)]
    found = model.calibrate(record_of(data))
    assert (found.coarse, found.code) == (0, 47)
    assert found.error_pct == pytest.approx(100 * (28.5 / 50.3 - 1), abs=1e-4)


def test_decision_after_the_falling_edge_fails():
    data = linear_record(50.3)
    data["sampling"] = {"delay_s": 0.0, "comparator_delay_s": 25e-9}
    with pytest.raises(model.RecordError, match="comparator_delay_s"):
        record_of(data)


def test_clocked_comparator_lag_locks_high():
    # BP's sampled phase at codes 36, 37, 38 (half off): -0.482, -0.119, +0.270 rad. A clocked comparator that
    # makes BP lag 0.3 rad more during the search keeps code 38; one that makes it lead 0.3 rad keeps 36.
    data = linear_record(50.3)
    data["comp_input"].update(phase_idle_rad=0.2, phase_running_rad=-0.1)
    assert model.calibrate(record_of(data)).code == 38
    data["comp_input"].update(phase_idle_rad=-0.1, phase_running_rad=0.2)
    assert model.calibrate(record_of(data)).code == 36


def test_clocked_comparator_cancels_the_clock_delay():
    # 1.2 ns of sampling delay alone keeps code 36 (w0 tau = 0.151 rad); a comparator lag of the same phase
    # puts the lock back at 37, the phases wrapped across pi
    data = linear_record(50.3)
    data["sampling"] = {"delay_s": 1.2e-9, "comparator_delay_s": 0.0}
    lead = 2 * math.pi * F0 * 1.2e-9
    data["comp_input"].update(phase_idle_rad=-3.1, phase_running_rad=-3.1 - lead + 2 * math.pi)
    record = record_of(data)
    assert record.comp_input_rad == pytest.approx(-lead, abs=1e-12)
    assert model.calibrate(record).code == 37


# offsets at the comparator

def hand_values(**changes):
    values = {"gm1": 1e-3, "gm2": 0.8e-3, "G1": 5e-6, "gin_b": 95e-6, "G2": 20e-6}
    values.update(changes)
    return values


def test_bp_offset_gains_hand_case():
    # a0 = (G1 + gin_b) G2 + gm1 gm2 = 1e-4 2e-5 + 8e-7 = 8.02e-7: Gm1's offset reaches BP as 8e-7 / 8.02e-7,
    # Gm2's as gm2 G2 / a0 = 1.6e-8 / 8.02e-7
    gain1, gain2 = model.bp_offset_gains(hand_values())
    assert gain1 == pytest.approx(8e-7 / 8.02e-7, rel=1e-12)
    assert gain2 == pytest.approx(1.6e-8 / 8.02e-7, rel=1e-12)


def test_bp_offset_solves_the_node_equations():
    # Y(0) [V1, V2] = [-gm2 vos2, gm1 vos1], Y from the model's own node matrix at DC
    values = hand_values()
    core = model.Core(gm1=values["gm1"], gm2=values["gm2"], gin_a=1e-4, gin_b=values["gin_b"], G1=values["G1"],
                      G2=values["G2"], C1=1e-12, C2=1e-12, Cf=0.1e-12, pole_hz=1e9)
    y11, y12, y21, y22 = (complex(y) for y in model.node_matrix(core, 0.0))
    vos1, vos2 = 1.3e-3, -2.1e-3
    v1, _ = np.linalg.solve([[y11, y12], [y21, y22]], [-values["gm2"] * vos2, values["gm1"] * vos1])
    record = record_of(linear_record())
    mismatch = model.NO_MISMATCH._replace(gm1_pair_v=vos1, gm2_pair_v=vos2)
    assert model.bp_offset(record, values, 0, mismatch) == pytest.approx(v1.real, rel=1e-12)
    assert v1.real < 0


def test_input_offset_with_the_slice():
    # range L: the pair alone; range H: two thirds of the pair's and one third of the slice's
    data = linear_record()
    data["mismatch"]["pair_offsets"]["gm1"].update(pair_sigma_v=0.4e-3, slice_sigma_v=0.8e-3)
    record = record_of(data)
    mismatch = model.NO_MISMATCH._replace(gm1_pair_v=3e-3, gm1_slice_v=-3e-3)
    assert model.input_offset(record, "gm1", 0, mismatch) == pytest.approx(3e-3, rel=1e-12)
    assert model.input_offset(record, "gm1", 1, mismatch) == pytest.approx(1e-3, rel=1e-12)
    assert model.input_offset_sigma(record, "gm1", 0) == pytest.approx(0.4e-3, rel=1e-12)
    assert model.input_offset_sigma(record, "gm1", 1) == pytest.approx(math.hypot(0.8e-3 / 3, 0.8e-3 / 3), rel=1e-12)


@pytest.mark.parametrize("comparator, gm1", [(0.3e-3, 0.4e-3), (0.4e-3, 0.3e-3)])
def test_offset_sigma_root_sum_of_squares(comparator, gm1):
    # G2 = 0: Gm1's offset reaches BP whole, Gm2's not at all; 0.3 and 0.4 mV make 0.5 mV in either order
    data = linear_record()
    data["mismatch"]["offset_sigma_v"] = comparator
    data["mismatch"]["pair_offsets"]["gm1"]["pair_sigma_v"] = gm1
    data["mismatch"]["pair_offsets"]["gm2"]["pair_sigma_v"] = 10e-3
    record = record_of(data)
    values = model.setting_values(record, 0, 37, 0)
    assert model.offset_sigma(record, values, 0) == pytest.approx(0.5e-3, rel=1e-12)


def test_offset_sigma_with_gm2():
    # hand values: 0.3 mV, Gm1's 0.4 mV times 0.997506, Gm2's 1 mV times 0.019950
    data = linear_record()
    data["mismatch"]["offset_sigma_v"] = 0.3e-3
    data["mismatch"]["pair_offsets"]["gm1"]["pair_sigma_v"] = 0.4e-3
    data["mismatch"]["pair_offsets"]["gm2"]["pair_sigma_v"] = 1e-3
    expected = math.sqrt(0.3e-3 ** 2 + (0.4e-3 * 8e-7 / 8.02e-7) ** 2 + (1e-3 * 1.6e-8 / 8.02e-7) ** 2)
    assert model.offset_sigma(record_of(data), hand_values(), 0) == pytest.approx(expected, rel=1e-12)


def test_pair_offset_adds_to_the_comparator_offset():
    # +10 mV at the comparator keeps code 36; Gm1's offset enters BP with the opposite sign (the loop holds
    # Gm1's input at zero), so -10 mV of it does the same, and +10 mV of it cancels the comparator's
    record = record_of(linear_record(50.3))
    gm1_minus = model.NO_MISMATCH._replace(gm1_pair_v=-0.010)
    gm1_plus = model.NO_MISMATCH._replace(gm1_pair_v=0.010)
    assert model.calibrate(record, 0.010).code == 36
    assert model.calibrate(record, 0.0, gm1_minus).code == 36
    assert model.calibrate(record, 0.010, gm1_plus).code == 37


def test_describing_ratio_hand_case():
    # compression setting: coarse 0, code 37, half off, u = 50, rho = 50 / 50.3. Both loop gms times k scale
    # fc and Q by k, so arg H(k) = -atan(Q (1/rho - k^2 rho)).
    rho = 50 / 50.3
    shift = -math.atan(Q * (1 / rho - 0.81 * rho)) + math.atan(Q * (1 / rho - rho))
    data = linear_record(50.3)
    data["compression"].update(phase_small_rad=0.2, phase_large_rad=0.2 + shift)
    assert record_of(data).k_df == pytest.approx(0.9, abs=1e-6)
    assert record_of(linear_record(50.3)).k_df == pytest.approx(1.0, abs=1e-9)


def test_compression_locks_high():
    # k_df = 0.9 during the search: the coarse trial reads 0.9 1.6 33 = 47.5 <= 50.3 and keeps range H;
    # codes kept while 0.9 1.6 (13 + code) <= 50.3, code <= 21.9: code 21, where range L would give 42.
    # Half on and k = 1: fc = 20 MHz 1.6 34.5 / 50.3, 9.7 % high.
    rho = 50 / 50.3
    shift = -math.atan(Q * (1 / rho - 0.81 * rho)) + math.atan(Q * (1 / rho - rho))
    data = linear_record(50.3)
    data["compression"]["phase_large_rad"] = 0.2 + shift
    found = model.calibrate(record_of(data))
    assert (found.coarse, found.code) == (1, 21)
    assert found.error_pct == pytest.approx(100 * (1.6 * 34.5 / 50.3 - 1), abs=1e-5)


def test_describing_ratio_out_of_range():
    data = linear_record(50.3)
    data["compression"]["phase_large_rad"] = 0.2 - 2.0
    with pytest.raises(model.RecordError, match="compression"):
        model.calibrate(record_of(data))


# worst case over the seeds

def calibration(error_pct):
    return model.Calibration(0, 32, F0 * (1 + error_pct / 100), error_pct)


@pytest.mark.parametrize("seeds, plus3, minus3, worst, cal_err", [
    ([0.5, -1.0], -2.0, 1.5, 1.0, 2.0),
    ([-1.0, 0.5], 1.5, -2.0, 1.0, 2.0),
    ([-2.5, 0.4], 1.5, -2.0, 2.5, 2.5),
    ([0.4, -2.5], -2.0, 1.5, 2.5, 2.5),
])
def test_summary_picks_largest_magnitude(seeds, plus3, minus3, worst, cal_err):
    run = model.summarize(seeds, calibration(plus3), calibration(minus3))
    assert run.worst_pct == pytest.approx(worst)
    assert run.cal_err_pct == pytest.approx(cal_err)


def test_summary_statistics():
    run = model.summarize([1.0, 2.0, 3.0, 6.0], calibration(0.0), calibration(0.0))
    assert run.mean_pct == pytest.approx(3.0)
    assert run.three_sigma_pct == pytest.approx(3 * math.sqrt(14 / 3))
    with pytest.raises(ValueError):
        model.summarize([1.0], calibration(0.0), calibration(0.0))


def test_run_seeds_forced_offsets():
    # offset sigma 5 mV alone: +15 mV locks at code 36, -15 mV at code 63 (see the offset cases above)
    data = linear_record(50.3)
    data["mismatch"]["offset_sigma_v"] = 0.005
    run = model.run_seeds(record_of(data), seeds=20)
    assert (run.plus3.code, run.minus3.code) == (36, 63)
    assert run.cal_err_pct == pytest.approx(100 * (76.5 / 50.3 - 1), abs=1e-5)
    assert run.cal_err_pct >= run.worst_pct


def test_run_seeds_forced_offsets_with_the_pairs():
    # comparator 3 mV and Gm1's pair 4 mV (G2 = 0: reaches BP whole) make 5 mV: +-15 mV lock at 36 and 63
    data = linear_record(50.3)
    data["mismatch"]["offset_sigma_v"] = 0.003
    data["mismatch"]["pair_offsets"]["gm1"]["pair_sigma_v"] = 0.004
    run = model.run_seeds(record_of(data), seeds=20)
    assert (run.plus3.code, run.minus3.code) == (36, 63)


def test_run_seeds_draw_the_offset_first():
    # seed n: offset = 5 mV default_rng(n).standard_normal(), drawn before the mismatch (zero here). Code 37's
    # BP is -0.025 sin(2 atan(Q (1/rho - rho))) = -5.9 mV: seeds above it lock at 36, the rest at 37 (none
    # reaches -12.1 mV, where code 48 would be kept).
    data = linear_record(50.3)
    data["mismatch"]["offset_sigma_v"] = 0.005
    run = model.run_seeds(record_of(data), seeds=40)
    rho = 50 / 50.3
    threshold = 0.025 * math.sin(2 * math.atan(Q * (1 / rho - rho)))
    offsets = np.array([0.005 * np.random.default_rng(n).standard_normal() for n in range(1, 41)])
    assert np.min(np.abs(offsets - threshold)) > 1e-4 and np.min(offsets) > -0.0121
    expected = np.where(offsets > threshold, 100 * (49.5 / 50.3 - 1), 100 * (50.5 / 50.3 - 1))
    assert 0 < np.count_nonzero(offsets > threshold) < 40
    assert np.allclose(run.errors_pct, expected, rtol=0, atol=1e-5)


def test_run_seeds_without_mismatch_and_reproducible():
    record = record_of(linear_record(50.3))
    run = model.run_seeds(record, seeds=5)
    nominal = 100 * (50.5 / 50.3 - 1)
    assert np.allclose(run.errors_pct, nominal, atol=1e-5)
    assert run.three_sigma_pct == pytest.approx(0.0, abs=1e-5)
    assert run.cal_err_pct == pytest.approx(nominal, abs=1e-5)

    data = linear_record(50.3)
    data["mismatch"].update(dac_unit_sigma=0.02, gm1_sigma=0.005, gm2_sigma=0.005, gin_sigma=0.005,
                            offset_sigma_v=0.002)
    first = model.run_seeds(record_of(data), seeds=10)
    second = model.run_seeds(record_of(data), seeds=10)
    assert np.array_equal(first.errors_pct, second.errors_pct)
    assert np.ptp(first.errors_pct) > 0


# record validation

def edit(data, path, value):
    target = data
    for key in path[:-1]:
        target = target[key]
    if value is DELETE:
        del target[path[-1]]
    else:
        target[path[-1]] = value


DELETE = object()


@pytest.mark.parametrize("path, value, field", [
    (("settings", 2, "gin_b"), DELETE, r"settings\[2\]\.gin_b: missing"),
    (("sampling",), DELETE, r"sampling: missing"),
    (("compression", "a_cal_v"), DELETE, r"compression\.a_cal_v: missing"),
    (("settings", 0, "C1"), "2p", r"settings\[0\]\.C1: not a number"),
    (("temp_c",), "27", r"temp_c: not a number"),
    (("settings", 4, "gm1"), True, r"settings\[4\]\.gm1: not a number"),
    (("settings", 5, "Cf"), -1e-15, r"settings\[5\]\.Cf: -1e-15, below 0"),
    (("settings", 6, "G2"), -1e-6, r"settings\[6\]\.G2: -1e-06, below 0"),
    (("dac", "code_units"), [13.0 + code for code in range(63)], r"dac\.code_units"),
    (("dac", "code_units", 5), 0.0, r"dac\.code_units\[5\]: 0, must be positive"),
    (("sar", "coarse_code"), 64, r"sar\.coarse_code"),
    (("settings", 7, "pole_hz"), -1e9, r"settings\[7\]\.pole_hz: .*positive"),
    (("settings", 8, "pole_in_hz"), float("nan"), r"settings\[8\]\.pole_in_hz: not finite"),
    (("mismatch", "pair_offsets"), DELETE, r"mismatch\.pair_offsets: missing"),
    (("mismatch", "pair_offsets", "gm2"), DELETE, r"mismatch\.pair_offsets\.gm2: missing"),
    (("mismatch", "pair_offsets", "gm1", "slice_sigma_v"), DELETE, r"pair_offsets\.gm1\.slice_sigma_v: missing"),
    (("mismatch", "pair_offsets", "gm1", "pair_sigma_v"), -1e-4, r"pair_offsets\.gm1\.pair_sigma_v: .*below 0"),
    (("mismatch", "pair_offsets", "gm2", "slice_share"), 1.0, r"pair_offsets\.gm2\.slice_share: must be below 1"),
    (("comp_input",), DELETE, r"comp_input: missing"),
    (("comp_input", "phase_running_rad"), DELETE, r"comp_input\.phase_running_rad: missing"),
    (("comp_input", "phase_idle_rad"), "0.2", r"comp_input\.phase_idle_rad: not a number"),
])
def test_record_field_errors(path, value, field):
    data = linear_record()
    edit(data, path, value)
    with pytest.raises(model.RecordError, match=field):
        model.Record(data, "linear")


def test_record_nan_in_file(tmp_path):
    data = linear_record()
    data["dac"]["code_units"][3] = float("nan")
    path = tmp_path / "nan.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.RecordError, match=r"nan\.json: dac\.code_units\[3\]: not finite"):
        model.load_record(str(path))


def test_record_too_few_settings():
    data = linear_record()
    data["settings"] = [s for s in data["settings"] if s["coarse"] == 0 or s["code"] in (0, 4)]
    with pytest.raises(model.RecordError, match="2 settings for coarse 1"):
        model.Record(data, "linear")


def test_record_truncated_and_missing_files(tmp_path):
    text = open(os.path.join(CASES, "model_synthetic.json")).read()
    path = tmp_path / "truncated.json"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(model.RecordError, match="truncated.json: not valid JSON"):
        model.load_record(str(path))
    with pytest.raises(model.RecordError, match="absent.json"):
        model.load_record(str(tmp_path / "absent.json"))


def test_synthetic_case_loads_and_matches_its_phase():
    record = model.load_record(os.path.join(CASES, "model_synthetic.json"))
    values = model.setting_values(record, record.compression_coarse, record.compression_code, 0)
    small = model.response(model.core_at(values, True), F0)
    large = model.response(model.core_at(values, True, record.k_df), F0)
    assert float(np.angle(large / small)) == pytest.approx(record.phase_large_rad - record.phase_small_rad, abs=1e-9)
    assert 0.5 < record.k_df < 1.0


# command line

def run_cli(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def test_cli_figures(tmp_path):
    path = tmp_path / "linear.json"
    path.write_text(json.dumps(linear_record(50.3)))
    run = run_cli(str(path), "--seeds", "4")
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    names = ["coarse", "code", "fc_mhz", "q", "gain_db", "noise_nv", "k_df", "comp_input_deg", "offset_total_sigma_mv",
             "cal_err_pct", "cal_err_mean_pct", "cal_err_3sigma_pct", "offset_plus3_err_pct", "offset_minus3_err_pct"]
    assert all(name in figures for name in names)
    assert (figures["coarse"], figures["code"]) == ("0", "37")
    assert float(figures["fc_mhz"]) == pytest.approx(20 * 50.5 / 50.3, abs=1e-4)
    assert float(figures["q"]) == pytest.approx(10.0, abs=1e-3)
    assert float(figures["gain_db"]) == pytest.approx(0.0, abs=1e-3)
    # ideal loop, C1 = C2, n = 1: 4kT (2 gm + 0.2 gm) / (gm / 10)^2 + 4kT r_source, gm at u = 50.5
    gm = G_TARGET * 50.5 / 50.3
    assert float(figures["noise_nv"]) == pytest.approx(1e9 * math.sqrt(FOUR_KT_27C * (220 / gm + 1000)), abs=0.01)
    assert float(figures["cal_err_pct"]) == pytest.approx(100 * (50.5 / 50.3 - 1), abs=1e-3)


def test_cli_synthetic_case():
    run = run_cli(os.path.join(CASES, "model_synthetic.json"), "--seeds", "20")
    assert run.returncode == 0, run.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["cal_err_pct"] >= max(abs(figures["offset_plus3_err_pct"]), abs(figures["offset_minus3_err_pct"]))


def test_cli_bad_record(tmp_path):
    data = linear_record()
    del data["settings"][3]["C2"]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    run = run_cli(str(path))
    assert run.returncode != 0
    assert "settings[3].C2: missing" in run.stderr
    run = run_cli(str(tmp_path / "absent.json"))
    assert run.returncode != 0 and "absent.json" in run.stderr
