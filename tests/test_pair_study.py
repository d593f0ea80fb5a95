"""benches/pair_study.py's reading of a range's log and records with known answers: the bisection's bracket
refused where BP's phase does not change sign across it, the overdrive, gm/ID, tuning exponent and margins,
and a range that cannot be read making the script exit non-zero after both ranges."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata_writer import write_wrdata  # noqa: E402
import im3  # noqa: E402
import pair_study  # noqa: E402

HIGH = 120e-6
# a study log's echoes as ngspice prints them (ngspice's own lines between are ignored)
LOG = """Circuit: * lawtune_core alone at its lock, range 1
phase_low = -1.52
phase_high = 1.49
No. of Data Rows : 3
isum_lock 2.56e-05
margin_xmt1 = 272.4
vov_xm1p = 0.218
gmid_xm1p = 8.8
margin_xmf1p = 352.1
margin_xmf1n = 361.0
vov_xm2p = 0.222
gmid_xm2p = 8.66
margin_xmt2 = 280.0
margin_xmc2p = 451.5
vov_xmg1p = 0.074
gmid_xmg1p = 17.3
idd = 0.000883
"""


def test_read_log_known_answer():
    isum, phase_low, phase_high, values = pair_study.read_log(LOG)
    assert isum == 25.6e-6
    assert (phase_low, phase_high) == (-1.52, 1.49)
    assert values["idd"] == 883e-6 and values["gmid_xm2p"] == 8.66
    assert "phase_low" not in values and "phase_high" not in values


@pytest.mark.parametrize("phases", [(-1.5, 1.5), (-0.01, 0.0)])
def test_bracket_holding_the_lock_passes(phases):
    pair_study.check_bracket(25.6e-6, *phases, 4e-6, HIGH)


@pytest.mark.parametrize("phases, where", [
    ((-1.5, -0.2), "above"),     # fc under 20 MHz even at the bracket's top: the lock lies above it
    ((0.3, 1.5), "below"),       # fc over 20 MHz already at 4 uA: the lock lies below it
    ((1.5, -1.5), "swapped"),    # the sign runs the wrong way
])
def test_bracket_without_a_sign_change_is_refused(phases, where):
    with pytest.raises(ValueError, match=r"no sign change, the lock lies outside 4 \.\. 120 uA"):
        pair_study.check_bracket(119.99e-6 if where == "above" else 4.01e-6, *phases, 4e-6, HIGH)


def test_bracket_refusal_names_the_phases_in_degrees():
    with pytest.raises(ValueError, match=r"-85\.9 deg at 4 uA and -11\.5 deg at 120 uA"):
        pair_study.check_bracket(119.99e-6, -1.5, -0.2, 4e-6, HIGH)
    with pytest.raises(ValueError, match="outside the bracket"):
        pair_study.check_bracket(130e-6, -1.5, 1.5, 4e-6, HIGH)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margins_in_both_orders(order):
    values = {"margin_xmt1": 272.4, "margin_xmt2": 216.5, "margin_xmf1p": 352.1, "margin_xmc2p": 316.4,
              "margin_xmta1": 317.3, "vov_xm1p": 0.2, "idd": 1e-3}
    values = dict(list(values.items())[::order])
    assert pair_study.least_margins(values) == (216.5, 316.4)


def test_tuning_exponent_known_answer_in_both_orders():
    fc = 20.1e6
    assert pair_study.tuning_exponent(fc, fc * 1.1 ** 0.46) == pytest.approx(0.46, abs=1e-9)
    # fc falling with the current reads a negative exponent, not the same one
    assert pair_study.tuning_exponent(fc * 1.1 ** 0.46, fc) == pytest.approx(-0.46, abs=1e-9)
    # fc in proportion to the current (gm/C with gm ~ I) reads 1, and twice the step's rise reads 2
    assert pair_study.tuning_exponent(fc, fc * 1.1) == pytest.approx(1.0, abs=1e-9)
    assert pair_study.tuning_exponent(fc, fc * 1.21) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(ValueError, match="not positive"):
        pair_study.tuning_exponent(0, fc)


def test_line_known_answer():
    _, _, _, values = pair_study.read_log(LOG)
    text = pair_study.line(1, 25.6e-6, 20.12e6, 10.45, 0.48, 119.3e-9, -46.29, values, 0.46)
    assert text == ("range 1: isum 25.6 uA, fc 20.120 MHz, q 10.45, gain 0.48 dB, noise 119.3 nV, im3 -46.29 dBc, "
                    "idd 883 uA, exponent 0.46, tails 272 mV, loads 352 mV; "
                    "vov/gmid xm1p 0.218/8.8 xm2p 0.222/8.7 xmg1p 0.074/17.3")


@pytest.mark.parametrize("edit, message", [
    (("isum_lock 2.56e-05\n", ""), "no isum_lock"),
    (("isum_lock 2.56e-05", "isum_lock 2.56e-05u"), "isum_lock 2.56e-05u is not a number"),
    (("phase_high = 1.49\n", ""), "no phase_high"),
    (("phase_low = -1.52\n", ""), "no phase_low"),
    (("idd = 0.000883\n", ""), "no idd"),
    (("margin_xmt1 = 272.4", "margin_xmt1 = 27x"), "margin_xmt1 = 27x is not a number"),
    (("margin_xmt1 = 272.4", "margin_xmt1 = nan"), "not finite"),
])
def test_garbled_or_missing_log_lines_fail(edit, message):
    with pytest.raises(ValueError, match=message):
        pair_study.read_log(LOG.replace(*edit))


def test_garbled_figures_fail():
    _, _, _, values = pair_study.read_log(LOG)
    with pytest.raises(ValueError, match="without gmid_xm2p"):
        pair_study.pairs_text({k: v for k, v in values.items() if k != "gmid_xm2p"})
    with pytest.raises(ValueError, match="no margin"):
        pair_study.least_margins({k: v for k, v in values.items() if not k.startswith("margin_xmt")})
    with pytest.raises(ValueError, match="no pair"):
        pair_study.pairs_text({"idd": 1e-3})




def biquad(freq, fc, q, gain):
    s = 1j * freq / fc
    return gain * (s / q) / (s * s + s / q + 1)


def write_records(folder, fc=20.1e6, q=10.0, exponent=0.46, im3_dbc=-50.0):
    """The records that the study deck writes: BP's response at the lock and with the tails 10 % up, the input
    noise (120 nV/rtHz at 20 MHz, rising 1 nV per MHz) and two tones at BP with a product IM3_DBC below them."""
    freq = np.logspace(math.log10(4e6), math.log10(80e6), 521)
    write_wrdata(folder / "ac.dat", ("frequency", freq), {"vbp": biquad(freq, fc, q, 1.0)})
    write_wrdata(folder / "ac_up.dat", ("frequency", freq), {"vbp": biquad(freq, fc * 1.1 ** exponent, q, 1.0)})
    noise_freq = np.logspace(7, math.log10(40e6), 121)
    write_wrdata(folder / "noise.dat", ("frequency", noise_freq),
                 {"inoise_spectrum": 120e-9 + 1e-9 * (noise_freq - 20e6) / 1e6})
    t = np.arange(0, im3.T_TWO_TONE + 0.05e-9, 0.1e-9)
    f1, f2 = im3.TONES
    a = 0.01
    v = (a * np.cos(2 * math.pi * f1 * t) + a * np.cos(2 * math.pi * f2 * t)
         + a * 10 ** (im3_dbc / 20) * np.cos(2 * math.pi * (2 * f2 - f1) * t))
    write_wrdata(folder / "two_tone.dat", ("time", t), {"vbp": v})


def figures(text):
    """The numbers of a range's line by name."""
    head = text.split(";")[0].split(": ", 1)[1]
    return {part.split()[0]: float(part.split()[1]) for part in head.split(", ")}


def test_report_known_answer(tmp_path):
    write_records(tmp_path)
    text = pair_study.report(str(tmp_path), 1, LOG, HIGH)
    found = figures(text)
    assert found["isum"] == 25.6
    assert found["fc"] == pytest.approx(20.1, abs=0.002)
    assert found["q"] == pytest.approx(10.0, abs=0.05)
    assert found["gain"] == pytest.approx(0.0, abs=0.02)
    assert found["noise"] == pytest.approx(120.1, abs=0.1)
    assert found["im3"] == pytest.approx(-50.0, abs=0.05)
    assert found["exponent"] == pytest.approx(0.46, abs=0.01)
    assert (found["idd"], found["tails"], found["loads"]) == (883, 272, 352)
    assert text.endswith("; vov/gmid xm1p 0.218/8.8 xm2p 0.222/8.7 xmg1p 0.074/17.3")


def test_report_refuses_a_lock_outside_the_bracket(tmp_path):
    write_records(tmp_path)
    log = LOG.replace("phase_high = 1.49", "phase_high = -0.05").replace("isum_lock 2.56e-05", "isum_lock 1.2e-04")
    with pytest.raises(ValueError, match="no sign change"):
        pair_study.report(str(tmp_path), 1, log, HIGH)


@pytest.mark.parametrize("name", ["ac.dat", "ac_up.dat", "noise.dat", "two_tone.dat"])
def test_report_missing_record_fails(tmp_path, name):
    write_records(tmp_path)
    os.remove(tmp_path / name)
    with pytest.raises(ValueError, match=name):
        pair_study.report(str(tmp_path), 1, LOG, HIGH)


def test_report_garbled_record_fails(tmp_path):
    write_records(tmp_path)
    lines = (tmp_path / "ac.dat").read_text().splitlines()
    lines[200] = lines[200] + " 1.0"
    (tmp_path / "ac.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="fields"):
        pair_study.report(str(tmp_path), 1, LOG, HIGH)


CELLS = """* cells
.subckt lawtune_core inp inn bpp bpn lpp lpn itail_in itail1 itail2 vcm calh calhb slice vdd vss
XM1P a inp t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMT1 t1 itail1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends lawtune_core
.subckt lawtune_comp clk clkb inp inn dec decb vdd vss
.ends lawtune_comp
"""


def study_run(tmp_path, monkeypatch, logs):
    """main() with ngspice replaced by writing each range's records and returning LOGS[range]."""
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "cells.spice").write_text(CELLS)
    decks = []

    def ngspice(bench, folder, name, deck):
        decks.append(deck)
        coarse = int(folder[-1])
        write_records(type(tmp_path)(folder))
        return logs[coarse]
    monkeypatch.setattr(pair_study.bench_run, "ngspice", ngspice)
    monkeypatch.delenv("STUDY_HI", raising=False)
    pair_study.main(str(run_dir), str(tmp_path / "out"))
    return decks


def test_main_prints_both_ranges_and_exits_zero_when_both_read(tmp_path, monkeypatch, capsys):
    decks = study_run(tmp_path, monkeypatch, {0: LOG, 1: LOG})
    out = capsys.readouterr().out.splitlines()
    assert [line[:8] for line in out] == ["range 0:", "range 1:"]
    # the deck reads BP's phase at both ends of the bracket before it bisects
    for deck in decks:
        assert "alterparam isum = 4e-6\n" in deck and "alterparam isum = 120e-6\n" in deck
        assert deck.index("echo phase_high") < deck.index("repeat 18")
        assert "echo margin_xmt1 = $&x" in deck and "echo vov_xm1p = $&x" in deck


@pytest.mark.parametrize("bad", [0, 1])
def test_main_exits_non_zero_when_a_range_is_not_read(tmp_path, monkeypatch, capsys, bad):
    logs = {0: LOG, 1: LOG}
    logs[bad] = LOG.replace("phase_low = -1.52", "phase_low = 0.4")
    with pytest.raises(SystemExit) as exit_info:
        study_run(tmp_path, monkeypatch, logs)
    assert exit_info.value.code == f"pair_study: no lock read in range {bad}"
    out = capsys.readouterr().out.splitlines()
    assert out[bad].startswith(f"range {bad}: no lock read: BP's phase at 20 MHz reads 22.9 deg at 4 uA")
    assert out[1 - bad].startswith(f"range {1 - bad}: isum 25.6 uA, fc 20.100 MHz")


def test_main_missing_or_garbled_inputs_fail(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="cells.spice"):
        pair_study.main(str(tmp_path), str(tmp_path / "out"))
    (tmp_path / "cells.spice").write_text("* no core\n")
    with pytest.raises(SystemExit, match="no lawtune_core"):
        pair_study.main(str(tmp_path), str(tmp_path / "out"))
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(SystemExit, match="core.spice"):
        pair_study.main(str(tmp_path), str(tmp_path / "out"), str(tmp_path / "core.spice"))
    monkeypatch.setenv("STUDY_HI", "120u")
    with pytest.raises(SystemExit, match="STUDY_HI"):
        pair_study.main(str(tmp_path), str(tmp_path / "out"))
    monkeypatch.setenv("STUDY_HI", "3e-6")
    with pytest.raises(SystemExit, match="not above"):
        pair_study.main(str(tmp_path), str(tmp_path / "out"))
