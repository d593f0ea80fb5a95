"""benches/im3_rank.py's arithmetic on synthetic two-tone records with known answers: each block's own
current at the IM3 products carried to BP, in dBc of the tones and in phase against BP's product, the sum
against BP's own product (closure), and missing or garbled inputs."""
import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata_writer import write_wrdata  # noqa: E402
import im3  # noqa: E402
import im3_rank  # noqa: E402

F1, F2 = im3.TONES
LOW, HIGH = im3_rank.PRODUCTS["low"], im3_rank.PRODUCTS["high"]
T = np.arange(0, im3.T_TWO_TONE + 0.05e-9, 0.1e-9)
# the tones at BP, unequal: their mean magnitude is the 0 dBc reference
TONE_BP = {F1: 0.010, F2: 0.012j}
TONE = 0.011
# transimpedances (ohm) at 18.5, 20 and 21.5 MHz, unequal at the two products so that a swapped end shows
Z_FREQ = np.array([18.5e6, 20e6, 21.5e6])
Z = {"bp": np.array([8e3 - 4e3j, 14e3 + 0j, 6e3 + 5e3j]), "lp": np.array([-3e3 - 9e3j, 1e3 - 15e3j, 5e3 - 7e3j])}
# each block's output node (its transimpedance to BP): Gm1 drives LP, the others BP
NODE = {"gm1": "lp", "gm2": "bp", "gmin_damping": "bp", "gmin_signal": "bp"}
# each block's linear admittance G + j 2 pi f C (siemens)
ADMITTANCE = {"gm1": (-180e-6, 40e-15), "gm2": (200e-6, -30e-15), "gmin_damping": (-60e-6, 10e-15),
              "gmin_signal": (25e-6, 5e-15)}
# the known answer: each block's share of each product in dBc and in degrees against BP's product
SHARES = {"low": {"gm1": (-54.0, 0.0), "gm2": (-51.0, 10.0), "gmin_damping": (-70.0, 90.0),
                  "gmin_signal": (-56.0, -160.0)},
          "high": {"gm1": (-52.8, -4.0), "gm2": (-49.4, -1.0), "gmin_damping": (-70.3, 87.0),
                   "gmin_signal": (-55.8, -2.0)}}
PRODUCT_PHASE = {"low": 30.0, "high": -70.0}   # BP's products' own phases, degrees


def polar(dbc, degrees, reference=TONE):
    return reference * 10 ** (dbc / 20) * cmath.exp(1j * math.radians(degrees))


def wave(components):
    """A real signal from {frequency: complex amplitude}."""
    return sum((c * np.exp(2j * math.pi * f * T)).real for f, c in components.items())


def z_at(node, f):
    return complex(np.interp(f, Z_FREQ, Z[node].real) + 1j * np.interp(f, Z_FREQ, Z[node].imag))


def record(shares=SHARES, closure=None, factor=None):
    """vbp, the blocks' input node voltages and their output currents holding SHARES. BP's product is the
    shares' sum times CLOSURE[side] (complex) when given; FACTOR: {block: k} scales that block's own current
    and nothing else."""
    products, own = {}, {}
    for side, f_im in im3_rank.PRODUCTS.items():
        phase_bp = PRODUCT_PHASE[side]
        rotate = cmath.exp(1j * math.radians(phase_bp))
        by_block = {b: polar(db, deg) * rotate for b, (db, deg) in shares[side].items()}
        total = sum(by_block.values())
        # BP's product: the phase that the shares are given against, the sum's magnitude
        products[f_im] = abs(total) * rotate * (closure[side] if closure else 1)
        for block, share in by_block.items():
            own.setdefault(block, {})[f_im] = share / z_at(NODE[block], f_im) * ((factor or {}).get(block, 1))
    bp = {**TONE_BP, **products}
    lp = {F1: 0.011 - 0.003j, F2: -0.002 + 0.013j, LOW: 2e-5 + 1e-5j, HIGH: -3e-5j}
    inputs = {"gm1": bp, "gm2": lp, "gmin_damping": bp, "gmin_signal": {F1: 0.02, F2: 0.02}}
    rec = {"vbp": wave(bp), "v(bpp)": 0.9 + wave(bp) / 2, "v(bpn)": 0.9 - wave(bp) / 2,
           "v(lpp)": 0.9 + wave(lp) / 2, "v(lpn)": 0.9 - wave(lp) / 2,
           "v(inp)": 1.2 + wave(inputs["gmin_signal"]) / 2, "v(inn)": 1.2 - wave(inputs["gmin_signal"]) / 2}
    for block, (g, c) in ADMITTANCE.items():
        v = inputs[block]
        linear = {f: (g + 2j * math.pi * f * c) * amplitude for f, amplitude in v.items()}
        rec[f"i_{block}"] = wave(linear) + wave(own[block])
    return rec


def z_records():
    return {node: (Z_FREQ, values) for node, values in Z.items()}


def shares_dbc(tone, sides):
    return {side: {block: (im3_rank.dbc(share, tone), im3_rank.phase(share, product))
                   for block, share in shares.items()} for side, (product, shares, _) in sides.items()}


def assert_shares(found, want):
    for side in want:
        for block, (db, deg) in want[side].items():
            assert found[side][block][0] == pytest.approx(db, abs=0.1), (side, block)
            assert found[side][block][1] == pytest.approx(deg, abs=1.0), (side, block)


def test_shares_known_answer():
    tone, sides = im3_rank.rank(T, record(), z_records())
    assert tone == pytest.approx(TONE, rel=1e-4)
    assert_shares(shares_dbc(tone, sides), SHARES)
    for side, (product, _, total) in sides.items():
        assert im3_rank.phase(product, TONE_BP[F1]) == pytest.approx(PRODUCT_PHASE[side], abs=0.5)
        assert im3_rank.dbc(total, tone) == pytest.approx(im3_rank.dbc(product, tone), abs=0.05)
    # the shares' sum: -49.65 dBc at 4.6 deg (low), -42.72 dBc at 0.2 deg (high), BP's product as large
    assert im3_rank.dbc(sides["low"][2], tone) == pytest.approx(-49.65, abs=0.05)
    assert im3_rank.phase(sides["low"][2], sides["low"][0]) == pytest.approx(4.6, abs=0.5)
    assert im3_rank.dbc(sides["high"][2], tone) == pytest.approx(-42.72, abs=0.05)
    assert im3_rank.phase(sides["high"][2], sides["high"][0]) == pytest.approx(0.2, abs=0.5)
    assert im3_rank.closure_misses(tone, sides) == []


def test_a_current_twice_as_large_reads_6_db_more():
    tone, sides = im3_rank.rank(T, record(factor={"gm2": 2}), z_records())
    found = shares_dbc(tone, sides)
    for side in ("low", "high"):
        assert found[side]["gm2"][0] == pytest.approx(SHARES[side]["gm2"][0] + 6.02, abs=0.05)
        assert found[side]["gm1"][0] == pytest.approx(SHARES[side]["gm1"][0], abs=0.05)
    # BP's products stay as they were, so the leading share read twice too large breaks the closure
    assert [miss.split(":")[0] for miss in im3_rank.closure_misses(tone, sides)] == ["low", "high"]


def test_shares_follow_their_blocks_in_both_orders():
    swapped = {side: dict(shares) for side, shares in SHARES.items()}
    for side in swapped:
        swapped[side]["gm1"], swapped[side]["gm2"] = SHARES[side]["gm2"], SHARES[side]["gm1"]
    for shares in (SHARES, swapped):
        tone, sides = im3_rank.rank(T, record(shares), z_records())
        assert_shares(shares_dbc(tone, sides), shares)
        assert im3_rank.closure_misses(tone, sides) == []


def test_own_current_removes_the_linear_response():
    # Y(f) = G + j 2 pi f C is a straight line in f, so only the own current is left
    g, c = 150e-6, 1e-12
    vin = {F1: 0.01 + 0.002j, F2: -0.004 + 0.009j, HIGH: 1e-3 - 3e-4j}
    own = 2e-8 - 5e-9j
    current = {f: (g + 2j * math.pi * f * c) * v for f, v in vin.items()}
    current[HIGH] += own
    assert im3_rank.own_current(current, vin, HIGH) == pytest.approx(own, abs=1e-12)
    # the admittance read at one tone alone would leave the capacitive part's step as a false share
    flat = current[HIGH] - current[F1] / vin[F1] * vin[HIGH]
    assert abs(flat - own) > abs(own) / 10
    with pytest.raises(ValueError, match="no tone"):
        im3_rank.own_current(current, {**vin, F2: 0}, HIGH)


def test_transimpedance_is_read_at_each_products_own_end():
    assert im3_rank.interpolate(Z_FREQ, Z["bp"], LOW) == pytest.approx(Z["bp"][0])
    assert im3_rank.interpolate(Z_FREQ, Z["bp"], HIGH) == pytest.approx(Z["bp"][2])
    with pytest.raises(ValueError, match="outside its sweep"):
        im3_rank.interpolate(Z_FREQ, Z["bp"], 22e6)


@pytest.mark.parametrize("gap_db", [3.0, -3.0, 1.5, -1.5])
def test_closure_louder_or_quieter_than_bp(gap_db):
    # BP's product 3 dB above or below the shares' sum (each way) misses; 1.5 dB either way closes
    closure = {"low": 1, "high": 10 ** (-gap_db / 20)}
    tone, sides = im3_rank.rank(T, record(closure=closure), z_records())
    misses = im3_rank.closure_misses(tone, sides)
    if abs(gap_db) > im3_rank.CLOSURE_DB:
        assert len(misses) == 1 and misses[0].startswith("high:") and f"{gap_db:+.2f} dB" in misses[0]
    else:
        assert misses == []


def test_closure_misses_a_sum_of_opposite_sign():
    tone, sides = im3_rank.rank(T, record(closure={"low": -1, "high": 1}), z_records())
    product, _, total = sides["low"]
    assert abs(im3_rank.phase(total, product)) > 170
    assert im3_rank.dbc(total, tone) == pytest.approx(im3_rank.dbc(product, tone), abs=0.05)
    misses = im3_rank.closure_misses(tone, sides)
    assert len(misses) == 1 and misses[0].startswith("low:")


def test_closure_tolerance_holds_the_recorded_runs():
    # sums against BP quoted in notes/im3-ranking.md (upper product) and the lower product of the two
    # recorded ss_cold range-H runs: -50.78 vs -50.19, -47.32 vs -46.60 (phases within 2 degrees)
    for total, product in [(-44.48, -44.87), (-42.71, -43.26), (-40.77, -41.30), (-43.66, -44.31),
                           (-50.78, -50.19), (-47.32, -46.60)]:
        assert abs(total - product) < im3_rank.CLOSURE_DB
    assert im3_rank.CLOSURE_DB < 20 * math.log10(2)




def write_run(folder, rec):
    write_wrdata(folder / "rank_tran.dat", ("time", T), rec)
    write_wrdata(folder / "z_bp.dat", ("frequency", Z_FREQ), {"zbp": Z["bp"]})
    write_wrdata(folder / "z_lp.dat", ("frequency", Z_FREQ), {"zlp": Z["lp"]})


def test_report_prints_the_known_lines(tmp_path, capsys):
    write_run(tmp_path, record())
    im3_rank.report(35, str(tmp_path))
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "code = 35"
    assert len(out) == 1 + 2 * (2 + len(im3_rank.BLOCKS))
    assert out[1].startswith("bp_low_dbc = ") and out[7].startswith("bp_high_dbc = ")
    assert out[9] == "gm2_high_dbc = -49.40 phase -1 deg"
    assert out[11] == "gmin_signal_high_dbc = -55.80 phase -2 deg"
    assert out[5] == "gmin_signal_low_dbc = -56.00 phase -160 deg"
    assert out[6] == "sum_low_dbc = -49.65 phase 5 deg"
    assert out[12] == "sum_high_dbc = -42.72 phase 0 deg"


def test_report_exits_non_zero_when_the_sum_misses_bp(tmp_path, capsys):
    write_run(tmp_path, record(closure={"low": 10 ** (4 / 20), "high": 1}))
    with pytest.raises(SystemExit) as exit_info:
        im3_rank.report(35, str(tmp_path))
    assert exit_info.value.code not in (None, 0)
    assert "do not add up to BP's own product" in str(exit_info.value.code)
    assert "low: sum" in str(exit_info.value.code) and "-4.00 dB" in str(exit_info.value.code)
    # the figures are still printed
    assert capsys.readouterr().out.startswith("code = 35\n")


def test_missing_or_garbled_records_fail(tmp_path):
    rec = record()
    write_run(tmp_path, rec)
    os.remove(tmp_path / "z_lp.dat")
    with pytest.raises(SystemExit, match="z_lp.dat"):
        im3_rank.report(35, str(tmp_path))
    write_run(tmp_path, {k: v for k, v in rec.items() if k != "i_gm2"})
    with pytest.raises(SystemExit, match="i_gm2"):
        im3_rank.report(35, str(tmp_path))
    write_run(tmp_path, rec)
    lines = (tmp_path / "rank_tran.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "rank_tran.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="non-numeric"):
        im3_rank.report(35, str(tmp_path))
    # a record that ends before one period of f2 - f1 after the tones settle
    short = T < 1.5e-6
    with pytest.raises(ValueError, match="shorter than one period"):
        im3_rank.rank(T[short], {k: v[short] for k, v in rec.items()}, z_records())
    with pytest.raises(ValueError, match="no tones"):
        im3_rank.rank(T, {**rec, "vbp": 0 * rec["vbp"]}, z_records())


def test_missing_run_folder_inputs_fail(tmp_path):
    with pytest.raises(SystemExit, match="command.log"):
        im3_rank.main(str(tmp_path), 1, str(tmp_path / "out"))
    (tmp_path / "command.log").write_text("code_range0 = 12\n")
    with pytest.raises(SystemExit, match="no code_range1"):
        im3_rank.main(str(tmp_path), 1, str(tmp_path / "out"))
    (tmp_path / "command.log").write_text("code_range0 = 12\ncode_range1 = x5\n")
    with pytest.raises(SystemExit, match="no code_range1"):
        im3_rank.main(str(tmp_path), 1, str(tmp_path / "out"))
    (tmp_path / "command.log").write_text("code_range1 = 35\n")
    with pytest.raises(SystemExit, match="im3_1.sp"):
        im3_rank.main(str(tmp_path), 1, str(tmp_path / "out"))
    (tmp_path / "im3_1.sp").write_text("* no control block\n.end\n")
    with pytest.raises(SystemExit, match="control blocks"):
        im3_rank.main(str(tmp_path), 1, str(tmp_path / "out"))
