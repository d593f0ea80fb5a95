"""benches/core.py's netlist counts, bias equation, tail currents, fallback notes, and its search replay and
reading, on inputs with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import core  # noqa: E402
import drift  # noqa: E402

DAC = """* two-unit DAC
.subckt lawtune_dac code0 half ibdac itail_in itail1 itail2 vdd vss
XMI ibdac ibdac vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=20 $ input diode
XFM cell_fix ibdac vss vss sky130_fd_pr__nfet_01v8 W=13 L=4 nf=13
XC0M cell0 ibdac vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
XMD sum sum vdd vdd sky130_fd_pr__pfet_01v8 W=224 L=2 nf=28
XMO1 itail1 sum vdd vdd sky130_fd_pr__pfet_01v8
+ W=320 L=2 nf=40
XMO2 itail2 sum vdd vdd sky130_fd_pr__pfet_01v8 W=240 L=2 nf=30
* a comment line
XMOI itail_in sum vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4 $ 2 units
.ends lawtune_dac
"""

BIAS = """.subckt lawtune_bias ibias ibdac slice vcm vdd vss
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=16
XN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=8 nf=1 ad=1.45
XN2 p1 n1 rs vss sky130_fd_pr__nfet_01v8 W=20 L=8 nf=4
XR rs vss vss sky130_fd_pr__res_high_po_0p35 l=17
XP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4
XP3A ibdac p1 vdd vdd sky130_fd_pr__pfet_01v8 W=88 L=2 nf=11
XP3B ibdac p1 sl vdd sky130_fd_pr__pfet_01v8 W=6 L=2 nf=1
XMSUBA ibdac ibias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1
XMSUB ssub ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=4
XRV vdd nv vss sky130_fd_pr__res_high_po_0p35 l=200
XNV nv nv vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=2
XMSV ibdac nv vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
.ends lawtune_bias
"""


def test_dac_law_known_counts():
    dac = core.dac_law(DAC)
    assert dac["fixed"] == pytest.approx(13)
    assert dac["reference"] == pytest.approx(20)
    assert dac["itail1"] == pytest.approx(20 / 14)
    assert dac["itail2"] == pytest.approx(15 / 14)
    assert dac["itail_in"] == pytest.approx(2 / 14)


def test_dac_law_of_the_ip():
    with open(os.path.join(core.ROOT, "ip", "lawtune_dac.spice")) as handle:
        dac = core.dac_law(handle.read())
    assert (dac["fixed"], dac["reference"]) == (pytest.approx(13), pytest.approx(20))
    assert dac["itail1"] > dac["itail2"] > dac["itail_in"] > 0


def test_netlist_refused():
    with pytest.raises(ValueError):
        core.dac_law(DAC.replace("XMO2 itail2 sum vdd vdd sky130_fd_pr__pfet_01v8 W=240 L=2",
                                 "XMO2 itail2 sum vdd vdd sky130_fd_pr__pfet_01v8 W=240 L=3"))
    with pytest.raises(ValueError):
        core.dac_law(DAC.replace("XMOI", "XMOX"))
    with pytest.raises(ValueError):
        core.dac_law(DAC.replace("W=13 ", "W=thirteen "))
    with pytest.raises(ValueError):
        core.dac_law(BIAS)


def test_bias_law_known_counts_and_devices():
    law, kit = core.bias_law(BIAS)
    assert law == {"a_A": pytest.approx(2.75), "a_B": pytest.approx(0.1875), "s_A": pytest.approx(1 / 16),
                   "s_B": pytest.approx(0.25), "s_V": pytest.approx(0.5)}
    assert kit["XN1"] == "sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45"
    assert kit["XR"] == "sky130_fd_pr__res_high_po_0p35 l=17"


def test_reference_currents_known():
    law, _ = core.bias_law(BIAS)
    reference = core.reference_currents(law, 7.2e-6, 4.8e-6)
    assert reference[0] == pytest.approx(2.9375 * 7.2e-6 - 3.125e-6 - 2.4e-6)
    assert reference[1] == pytest.approx(2.75 * 7.2e-6 - 0.625e-6 - 2.4e-6)
    with pytest.raises(ValueError):
        core.reference_currents(law, 1e-6, 4.8e-6)


def test_branch_current_known_crossing():
    current = np.linspace(1e-6, 20e-6, 39)
    drop = 0.05 - 0.01e6 * (current - 1e-6) * 0.5  # falls through zero at 11 uA
    assert core.branch_current(current, drop) == pytest.approx(11e-6, rel=1e-9)


def test_branch_current_refused():
    current = np.linspace(1e-6, 20e-6, 39)
    with pytest.raises(ValueError):
        core.branch_current(current, np.full(current.size, 0.01))       # never crosses
    with pytest.raises(ValueError):
        core.branch_current(current, np.cos(current * 1e6))             # crosses from above more than once
    with pytest.raises(ValueError):
        core.branch_current(current, -0.05 + 0.005e6 * current)         # rises through zero: wrong sign
    bad = 0.05 - 5e3 * current
    bad[4] = math.nan
    with pytest.raises(ValueError):
        core.branch_current(current, bad)
    with pytest.raises(ValueError):
        core.branch_current(current[::-1], (0.05 - 5e3 * current)[::-1])


def test_tail_currents_known():
    dac = core.dac_law(DAC)
    tails = core.tail_currents(dac, 0.8e-6, 30, 1)
    units = 13 + 30 + 0.46
    assert tails["itail1"] == pytest.approx(units * 0.8e-6 * 20 / 14)
    assert tails["itail2"] == pytest.approx(units * 0.8e-6 * 15 / 14)
    assert tails["itail_in"] == pytest.approx(units * 0.8e-6 * 2 / 14)
    assert core.tail_currents(dac, 0.8e-6, 30, 0)["itail1"] == pytest.approx(43 * 0.8e-6 * 20 / 14)
    for code, half in ((64, 0), (-1, 0), (2.5, 0), (3, 2)):
        with pytest.raises(ValueError):
            core.tail_currents(dac, 0.8e-6, code, half)


def test_fallback_notes():
    clean = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nfound 0 28\n"
    assert core.fallbacks(clean) == []
    assert core.gmin_stepped(clean) == 1
    interleaved = "DoinNote: Starting dynamic gmin stepping\ng analysis at TEMP = 27\nNote: Dynamic gmin stepping completed\n"
    assert core.gmin_stepped(interleaved) == 1
    assert core.fallbacks("Doing anaWarning: Dynamic gmin stepping failed\nlysis\n") == \
        ["Doing anaWarning: Dynamic gmin stepping failed"]
    for line in ("Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                 "Note: Starting source stepping", "Warning: source stepping failed",
                 "Note: Transient op started", "Note: Transient op finished successfully"):
        assert core.fallbacks(clean + line + "\n") == [line]
    with pytest.raises(SystemExit):
        core.checked("core", clean + "Note: Transient op finished successfully\n")
    assert core.checked("core", clean) == clean
    with pytest.raises(ValueError):
        core.fallbacks("  \n")


def bandpass(freq, fc, q, gain=1.0):
    s = 1j * np.asarray(freq) / fc
    return gain * (s / q) / (1 + s / q + s * s)


def write_record(path, freq, h):
    with open(path, "w") as handle:
        handle.write(" frequency vbp vbp\n")
        for f, value in zip(freq, h):
            handle.write(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")


def write_session(folder, fc, found_fc, q, gain=1.0):
    """Every trial's vote record from the table fc(coarse, code), and the found setting's wide record."""
    freq = np.linspace(19.9e6, 20.1e6, 5)
    for coarse in (0, 1):
        for code in range(64):
            write_record(os.path.join(folder, f"trial_{coarse}_{code}.dat"), freq, bandpass(freq, fc(coarse, code), 10))
    wide = np.logspace(np.log10(5e6), np.log10(60e6), 431)
    write_record(os.path.join(folder, "found.dat"), wide, bandpass(wide, found_fc, q, gain))


def test_read_found_range_l(tmp_path):
    # range H at the held code lies above 20 MHz: range L, crossing between codes 35 and 36
    table = lambda coarse, code: (15e6 if coarse == 0 else 21e6) + 0.14e6 * code  # noqa: E731
    write_session(str(tmp_path), table, 20.1e6, 10.0)
    coarse, code, found = core.read_found(str(tmp_path), "stuff\nfound 0 35\n")
    assert (coarse, code) == (0, 35)
    assert found.q == pytest.approx(10.0, rel=0.01)
    assert found.fc == pytest.approx(20.1e6, rel=0.002)
    assert found.gain_db == pytest.approx(0.0, abs=0.05)


def test_read_found_range_h_and_another_q(tmp_path):
    # range H at the held code lies below 20 MHz: range H, crossing between codes 44 and 45
    table = lambda coarse, code: (10e6 if coarse == 0 else 14e6) + 0.135e6 * code  # noqa: E731
    write_session(str(tmp_path), table, 19.8e6, 5.0, gain=2.0)
    coarse, code, found = core.read_found(str(tmp_path), "found 1 44\n")
    assert (coarse, code) == (1, 44)
    assert found.q == pytest.approx(5.0, rel=0.01)
    assert found.gain_db == pytest.approx(20 * math.log10(2.0), abs=0.05)


def test_read_found_refused(tmp_path):
    table = lambda coarse, code: (15e6 if coarse == 0 else 21e6) + 0.14e6 * code  # noqa: E731
    write_session(str(tmp_path), table, 20.1e6, 10.0)
    # the session's line disagrees with its trials
    with pytest.raises(ValueError):
        core.read_found(str(tmp_path), "found 0 36\n")
    # no line, two lines, or not a setting
    for log in ("", "found 0 35\nfound 0 35\n", "found 2 35\n", "found 0 x\n"):
        with pytest.raises(ValueError):
            core.read_found(str(tmp_path), log)
    # garbled, then missing, found record
    with open(tmp_path / "found.dat", "w") as handle:
        handle.write(" frequency vbp vbp\n 2.0e7 1.0\n")
    with pytest.raises(ValueError):
        core.read_found(str(tmp_path), "found 0 35\n")
    os.remove(tmp_path / "found.dat")
    with pytest.raises(ValueError):
        core.read_found(str(tmp_path), "found 0 35\n")
    # a missing trial
    os.remove(tmp_path / "trial_0_32.dat")
    with pytest.raises(ValueError):
        core.read_found(str(tmp_path), "found 0 35\n")


def test_core_deck_holds_the_core_alone_and_the_rule():
    dac = core.dac_law(DAC)
    deck = core.core_deck("header.spice", "cells.spice", {0: 0.78e-6, 1: 0.84e-6}, dac)
    instances = [line.split()[-1] for line in deck.split("\n") if line[:1].lower() == "x"]
    assert [name for name in instances if name.startswith("lawtune")] == ["lawtune_core"]
    assert "itail1 vdd itail1 dc {(13+code+0.46*half)*(slice*8.400000e-07+(1-slice)*7.800000e-07)*1.42857}" in deck
    assert f"alterparam code = {drift.COARSE_CODE}" in deck
    assert "foreach bit 32 16 8 4 2 1" in deck
    assert ".nodeset v(bpp)={2*vdd/3}" in deck
