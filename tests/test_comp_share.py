"""The comparator share run's measurement and netlist edits."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import comp_share  # noqa: E402


def test_share_known_answer_and_sign():
    # 2 deg more lag with the comparator running at Q 10: the search sees fc low and locks high,
    # +2 deg / 20 = +0.1745 %
    assert comp_share.share_pct(math.radians(-12.0), math.radians(-10.0), 10.0) == pytest.approx(0.17453, abs=1e-5)
    assert comp_share.share_pct(math.radians(-10.0), math.radians(-12.0), 10.0) == pytest.approx(-0.17453, abs=1e-5)
    # halving Q doubles the share
    assert comp_share.share_pct(0.0, 0.02, 5.0) == pytest.approx(2 * comp_share.share_pct(0.0, 0.02, 10.0))


def test_share_wraps_across_pi():
    assert comp_share.share_pct(math.pi - 0.01, -math.pi + 0.01, 10.0) == pytest.approx(100 * 0.02 / 20)


@pytest.mark.parametrize("args", [(math.nan, 0.0, 10.0), (0.0, 0.0, 0.0), (0.0, 0.0, -3.0), (0.0, math.inf, 10.0)])
def test_share_garbled_input_fails(args):
    with pytest.raises(ValueError):
        comp_share.share_pct(*args)


CELLS = """* cells
.subckt lawtune_bias ibias ibdac vcm vdd vss
r1 vdd vcm 1k
.ends lawtune_bias
.subckt lawtune_comp clk inp inn dec decb vdd vss
m1 old
.ends lawtune_comp
.subckt lawtune_dac code0 code1 code2 code3 code4 code5 half boost_n ibdac itail_in itail1 itail2 vdd vss
.ends lawtune_dac
"""
COMP = "* new\n.subckt lawtune_comp clk en inp inn dec decb vdd vss\nm1 new\n.ends lawtune_comp\n"


def test_replace_comp_swaps_only_the_comparator():
    new = comp_share.replace_comp(CELLS, COMP)
    assert "m1 new" in new and "m1 old" not in new
    assert "r1 vdd vcm 1k" in new and ".subckt lawtune_dac" in new
    assert comp_share.subckt_ports(new, "lawtune_comp") == ["clk", "en", "inp", "inn", "dec", "decb", "vdd", "vss"]


def test_replace_comp_missing_fails():
    with pytest.raises(ValueError):
        comp_share.replace_comp(CELLS.replace("lawtune_comp", "lawtune_other"), COMP)
    with pytest.raises(ValueError):
        comp_share.replace_comp(CELLS, "* no subcircuit\n")


def test_instance_maps_ground_and_the_boost_and_names_the_comparator_inputs():
    line = comp_share.instance(comp_share.replace_comp(CELLS, COMP), "lawtune_comp",
                               {"inp": "bpp", "inn": "bpn", "vdd": "vdd_comp"})
    assert line == "xcomp clk en bpp bpn dec decb vdd_comp 0 lawtune_comp"
    assert comp_share.instance(CELLS, "lawtune_dac").split()[7:9] == ["half", "vdd"]


def test_unknown_port_fails():
    with pytest.raises(ValueError, match="unknown ports trim"):
        comp_share.subckt_ports(CELLS.replace("ibdac vcm vdd vss", "ibdac vcm trim vdd vss"), "lawtune_bias")


def test_header_needs_the_setting():
    run = ".param vdd=1.8\n.param vddd=1.8\n.param code=16\n.param slice=1\n.include cells.spice\n.param code=32\n"
    head = comp_share.header_of(run)
    assert ".param code=16" in head and ".param code=32" not in head
    with pytest.raises(ValueError, match="code"):
        comp_share.header_of(run.replace(".param code=16\n", ""))
    with pytest.raises(ValueError, match="cells.spice"):
        comp_share.header_of(".param vdd=1.8\n")


def test_average_current_known_answer():
    t = np.linspace(0.0, 1e-6, 101)
    current = np.where(t < 0.5e-6, 2e-6, 6e-6)
    assert comp_share.average_current(t, current, 0.0, 1e-6) == pytest.approx(4e-6, rel=0.02)
    assert comp_share.average_current(t, current, 0.6e-6, 1e-6) == pytest.approx(6e-6)
    with pytest.raises(ValueError):
        comp_share.average_current(t, current, 2e-6, 3e-6)
