"""Summary and table reading of gmid/sweep.py on made-up tables."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "gmid"))
import sweep  # noqa: E402


def made_up_rows(length, vsb):
    """gm/ID rises 5 -> 22 up to 0.2 V, then falls 10 per volt; other columns linear."""
    rows = []
    for vgs in np.round(np.arange(0, 1.81, 0.1), 3):
        gm_id = 5 + 85 * vgs if vgs <= 0.2 else 22 - 10 * (vgs - 0.2)
        id_w = 100 * vgs * length
        rows.append((length, vsb, vgs, id_w * 5e-6, gm_id * id_w * 5e-6, 1e-6, 1e-15,
                     gm_id, 50 + 10 * vgs, id_w, 1000 * vgs / length))
    return rows


@pytest.fixture
def table_path(tmp_path):
    path = tmp_path / "nfet_tt.csv"
    rows = made_up_rows(0.5, 0.0) + made_up_rows(2.0, 0.0) + made_up_rows(0.5, 0.4)
    sweep.write_table(str(path), sweep.header_line("nfet", "tt"), rows)
    return path


def test_interpolation_on_falling_side(table_path):
    rows = sweep.summarize(sweep.read_table(str(table_path)), targets=(12.0, 17.0, 30.0))
    found = {(row[0], row[1], row[2]): row[3:] for row in rows}
    assert len(found) == 3 * 3
    # gm/ID = 12 at 1.2 V and 17 at 0.7 V, not on the rising side near 0.08 V
    for length in (0.5, 2.0):
        id_w, gm_gds, ft, vgs = found[(0.0, 12.0, length)]
        assert vgs == pytest.approx(1.2, abs=1e-9)
        assert id_w == pytest.approx(120 * length, rel=1e-9)
        assert gm_gds == pytest.approx(62, rel=1e-9)
        assert ft == pytest.approx(1200 / length, rel=1e-9)
        assert found[(0.0, 17.0, length)][3] == pytest.approx(0.7, abs=1e-9)
    assert found[(0.4, 12.0, 0.5)][3] == pytest.approx(1.2, abs=1e-9)
    assert found[(0.0, 30.0, 2.0)] == (None, None, None, None)


def test_summary_marks_unreached_target(table_path):
    rows = sweep.summarize(sweep.read_table(str(table_path)), targets=(12.0, 30.0))
    text = sweep.format_summary("nfet", "tt", rows)
    assert "not reached" in text
    assert "VSB 0.4 V" in text


@pytest.mark.parametrize("old, new", [
    ("1.200000e+00", "1.2O0000e+00"),
    ("1.200000e+00,", ""),
    ("1.200000e+00", "nan"),
    ("gm_gds", "gm_over_gds"),
    ("# generated", "# edited"),
])
def test_garbled_table_fails(table_path, old, new):
    text = table_path.read_text()
    assert old in text
    table_path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        sweep.read_table(str(table_path))


def test_empty_table_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("")
    with pytest.raises(ValueError):
        sweep.read_table(str(path))


def test_non_sweep_fails(table_path):
    table = sweep.read_table(str(table_path))
    table["vgs_v"][1] = table["vgs_v"][0]
    with pytest.raises(ValueError):
        sweep.summarize(table)
