"""Tests of the noise ranking's parser (benches/noise_rank.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import noise_rank  # noqa: E402

# densities in V/rtHz as ngspice prints a noise summary: 3 nV and 4 nV devices and a 5 nV total
SUMMARY = """frequency = 2.000000e+07
inoise_spectrum = 6.000000e-09
onoise.m.xcore.xm1p.msky130_fd_pr__nfet_01v8 = 3.000000e-09
onoise.m.xcore.xm1p.msky130_fd_pr__nfet_01v8.id = 2.900000e-09
onoise.m.xcore.xm1p.msky130_fd_pr__nfet_01v8.1overf = 7.000000e-10
onoise_rsp = 4.000000e-09
onoise_rsp_thermal = 4.000000e-09
onoise_spectrum = 5.000000e-09
"""


def test_contributions_known_answer():
    total, devices = noise_rank.contributions(SUMMARY)
    assert total == pytest.approx(5e-9)
    assert devices == pytest.approx({"xcore.xm1p": 3e-9, "rsp": 4e-9})
    ranked, whole = noise_rank.shares(total, devices)
    assert ranked == [("rsp", pytest.approx(0.64)), ("xcore.xm1p", pytest.approx(0.36))]
    assert whole == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_shares_largest_first_in_both_orders(order):
    lines = SUMMARY.splitlines()
    text = "\n".join(lines[:2] + lines[2:-1][::order] + lines[-1:])
    ranked, _ = noise_rank.shares(*noise_rank.contributions(text))
    assert [name for name, _ in ranked] == ["rsp", "xcore.xm1p"]


def test_resistor_body_and_head_add_in_power():
    text = ("onoise_r.xbias.xr1.x0.rbody = 3e-9\nonoise_r.xbias.xr1.x0.rbody_thermal = 3e-9\n"
            "onoise_r.xbias.xr1.x0.rhead = 4e-9\nonoise_spectrum = 1e-8\n")
    _, devices = noise_rank.contributions(text)
    assert devices == pytest.approx({"xbias.xr1": 5e-9})


def test_garbled_or_missing_input_fails():
    with pytest.raises(ValueError, match="onoise_spectrum"):
        noise_rank.contributions(SUMMARY.replace("onoise_spectrum = 5.000000e-09\n", ""))
    with pytest.raises(ValueError, match="not 'name = value'"):
        noise_rank.contributions(SUMMARY + "onoise_rsn 3e-9\n")
    with pytest.raises(ValueError, match="not a number"):
        noise_rank.contributions(SUMMARY.replace("= 3.000000e-09", "= 3.0e-09x"))
    with pytest.raises(ValueError, match="no device entries"):
        noise_rank.contributions("onoise_spectrum = 5e-9\n")


def test_noise_deck_needs_one_source_and_one_control_block():
    deck = "rsp icm inp 500\n.control\ntran 1n 2u\n.endc\n.end\n"
    new = noise_rank.noise_deck(deck)
    assert "vnz icm nzp dc 0 ac 1\nrsp nzp inp 500" in new
    assert "noise v(bpp,bpn) vnz lin 1 2e+07 2e+07 1" in new and "tran" not in new
    with pytest.raises(ValueError, match="expected 1"):
        noise_rank.noise_deck(deck.replace("rsp icm inp 500\n", ""))
    with pytest.raises(ValueError, match="control blocks"):
        noise_rank.noise_deck("rsp icm inp 500\n.end\n")
