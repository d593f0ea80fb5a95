"""Design run for E4 and B5: each transconductor's share of BP's two-tone IM3 at one range's lock.

usage: python3 benches/im3_rank.py RUN_DIR COARSE OUT_DIR

RUN_DIR is a run folder of the im3 bench on the schematic (signoff sim
signoff/lawtune.toml im3 --schematic --corner C), COARSE the range (0 or 1).
The script reruns its two tones at that range's found code with each input
pair's drain currents saved, and an .ac of BP for a differential test current
into BP and into LP. A transconductor's own distortion is its output current
at an IM3 product less its linear response to its input there; that
response is read off the record at the two tones and carried to the product's
frequency in a straight line. Each share is that current times the
transimpedance from its output node to BP, in dBc of the tones, with its
phase; their sum is compared with BP's own product (closure): a sum more than
CLOSURE_DB or CLOSURE_DEG from it is reported and the script exits non-zero, as
it does on a missing or unreadable record. Outside CI: notes/im3-ranking.md.
"""
import cmath
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_run  # noqa: E402
import im3  # noqa: E402
import lawtune_measure as measure  # noqa: E402

F1, F2 = im3.TONES
PRODUCTS = {"low": 2 * F1 - F2, "high": 2 * F2 - F1}


def device(name):
    return f"@m.xcore.{name}.msky130_fd_pr__nfet_01v8[id]"


# block: (output node pair, input vectors (plus, minus), [(device, sign)]): the block's differential output
# current into its node pair is half the sum of sign * drain current
BLOCKS = {
    "gm1": ("lp", ("v(bpp)", "v(bpn)"), [("xm1p", 1), ("xm1sp", 1), ("xm1n", -1), ("xm1sn", -1)]),
    "gm2": ("bp", ("v(lpp)", "v(lpn)"), [("xm2n", 1), ("xm2sn", 1), ("xm2p", -1), ("xm2sp", -1)]),
    "gmin_damping": ("bp", ("v(bpp)", "v(bpn)"), [("xmbn", 1), ("xmbsn", 1), ("xmbp", -1), ("xmbsp", -1)]),
    "gmin_signal": ("bp", ("v(inp)", "v(inn)"), [("xmg1p", 1), ("xmg1sp", 1), ("xmg2p", 1), ("xmg2sp", 1),
                                                ("xmg1n", -1), ("xmg1sn", -1), ("xmg2n", -1), ("xmg2sn", -1)]),
}

CONTROL = """.control
set wr_singlescale
set wr_vecnames
alterparam half = 1
alterparam cal_mode = 0
alterparam slice = {coarse}
alterparam code = {code}
alterparam inject_bp = 1
reset
ac lin 3 {f_low} {f_high}
let zbp = v(bpp) - v(bpn)
wrdata z_bp.dat zbp
alterparam inject_bp = 0
alterparam inject_lp = 1
reset
ac lin 3 {f_low} {f_high}
let zlp = v(bpp) - v(bpn)
wrdata z_lp.dat zlp
alterparam inject_lp = 0
alterparam a_tone = {amplitude}
reset
save v(bpp) v(bpn) v(lpp) v(lpn) v(inp) v(inn) {saves}
tran 0.1n {t_end} 0 1n
let vbp = v(bpp) - v(bpn)
{lets}
wrdata rank_tran.dat vbp v(bpp) v(bpn) v(lpp) v(lpn) v(inp) v(inn) {vectors}
.endc
"""

# differential test currents, ac only: +1 A into the P node, -1 A into the N node
INJECT = """.param inject_bp=0
.param inject_lp=0
ijbp 0 bpp dc 0 ac {inject_bp}
ijbn bpn 0 dc 0 ac {inject_bp}
ijlp 0 lpp dc 0 ac {inject_lp}
ijln lpn 0 dc 0 ac {inject_lp}
"""


def spectrum(t, v, freqs):
    """Complex amplitudes of V at FREQS over the coherent window that measure.im3 takes."""
    t, v = measure._unique_time(np.asarray(t, dtype=float), np.asarray(v, dtype=float))
    if t.size < 4 or not t[0] <= im3.T_TWO_TONE_START < t[-1]:
        raise ValueError(f"record: {im3.T_TWO_TONE_START:g} s lies outside it")
    spacing = F2 - F1
    periods = int(math.floor((t[-1] - im3.T_TWO_TONE_START) * spacing * (1 + 1e-9)))
    if periods < 1:
        raise ValueError("record: shorter than one period of f2 - f1 after the tones settle")
    span = periods / spacing
    count = int(round(span / 0.1e-9))
    grid, values = measure._resample(t, v, im3.T_TWO_TONE_START, span / count, count)
    amplitudes = {f: complex(2 * np.mean(values * np.exp(-2j * math.pi * f * grid))) for f in freqs}
    if not all(cmath.isfinite(value) for value in amplitudes.values()):
        raise ValueError("record: non-finite spectrum")
    return amplitudes


def transimpedance(path, name):
    freq, vectors = measure.read_wrdata(path, [name])
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies not rising")
    return freq, vectors[name]


def interpolate(freq, values, f):
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"transimpedance: {f:.6g} Hz outside its sweep {freq[0]:.6g} .. {freq[-1]:.6g}")
    values = np.asarray(values, dtype=complex)
    return complex(np.interp(f, freq, values.real) + 1j * np.interp(f, freq, values.imag))


def own_current(current, vin, f_im):
    """A block's own distortion current at F_IM: its output current there less its linear response to its
    input, the admittance read at the two tones and carried to F_IM in a straight line. CURRENT and VIN map
    frequency to complex amplitude."""
    if vin[F1] == 0 or vin[F2] == 0:
        raise ValueError("block input: no tone")
    admittance = {f: current[f] / vin[f] for f in (F1, F2)}
    slope = (admittance[F2] - admittance[F1]) / (F2 - F1)
    linear = admittance[F1] + slope * (f_im - F1)
    return current[f_im] - linear * vin[f_im]


def rank(t, rec, z):
    """Each block's share of BP's products. REC: the record's vectors by name (vbp, the blocks' input node
    voltages and i_BLOCK); Z: output node -> (freq, transimpedance to BP). Returns (tone, {side: (BP's
    product, {block: share}, sum of the shares)}), all complex amplitudes at BP but the tones' mean
    magnitude."""
    freqs = [F1, F2] + list(PRODUCTS.values())
    bp = spectrum(t, rec["vbp"], freqs)
    tone = (abs(bp[F1]) + abs(bp[F2])) / 2
    if tone == 0:
        raise ValueError("vbp: no tones")
    own = {}
    for block, (_, (plus, minus), _) in BLOCKS.items():
        own[block] = (spectrum(t, rec[f"i_{block}"], freqs), spectrum(t, rec[plus] - rec[minus], freqs))
    sides = {}
    for side, f_im in PRODUCTS.items():
        if bp[f_im] == 0:
            raise ValueError(f"vbp: no product at {f_im:.6g} Hz")
        shares = {block: interpolate(*z[node], f_im) * own_current(*own[block], f_im)
                  for block, (node, _, _) in BLOCKS.items()}
        sides[side] = (bp[f_im], shares, sum(shares.values()))
    return tone, sides


def dbc(value, tone):
    if value == 0:
        raise ValueError("a share of exactly zero")
    return 20 * math.log10(abs(value) / tone)


def phase(value, reference):
    """Phase of VALUE against REFERENCE, degrees in (-180, 180]."""
    return math.degrees(cmath.phase(value / reference))


def lines(code, tone, sides):
    out = [f"code = {code}"]
    for side, (product, shares, total) in sides.items():
        out.append(f"bp_{side}_dbc = {dbc(product, tone):.2f}")
        for block, share in shares.items():
            out.append(f"{block}_{side}_dbc = {dbc(share, tone):.2f} phase {phase(share, product):.0f} deg")
        out.append(f"sum_{side}_dbc = {dbc(total, tone):.2f} phase {phase(total, product):.0f} deg")
    return out


# closure: the shares' sum must stand for BP's own product. The recorded runs (notes/im3-ranking.md) close
# within 0.72 dB and 2 degrees; a factor of 2 in every share (6 dB), the leading share doubled (about 3 dB) or
# a sign lost on the sum (180 degrees) falls outside.
CLOSURE_DB = 2.0
CLOSURE_DEG = 20.0


def closure_misses(tone, sides):
    """Lines for each product whose shares' sum misses BP's own by more than CLOSURE_DB or CLOSURE_DEG."""
    misses = []
    for side, (product, _, total) in sides.items():
        gap = dbc(total, tone) - dbc(product, tone)
        turn = phase(total, product)
        if abs(gap) > CLOSURE_DB or abs(turn) > CLOSURE_DEG:
            misses.append(f"{side}: sum {dbc(total, tone):.2f} dBc at {turn:.0f} deg against BP's "
                          f"{dbc(product, tone):.2f} dBc ({gap:+.2f} dB; tolerance {CLOSURE_DB} dB, "
                          f"{CLOSURE_DEG:.0f} deg)")
    return misses


def analyse(out_dir):
    """(tone, sides) of rank() from the run's records in OUT_DIR."""
    vectors = [f"i_{block}" for block in BLOCKS]
    t, rec = measure.read_wrdata(os.path.join(out_dir, "rank_tran.dat"),
                                 ["vbp", "v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)", "v(inp)", "v(inn)"] + vectors)
    z = {"bp": transimpedance(os.path.join(out_dir, "z_bp.dat"), "zbp"),
         "lp": transimpedance(os.path.join(out_dir, "z_lp.dat"), "zlp")}
    return rank(t, rec, z)


def found_code(text, coarse, log_path):
    """The code that the im3 bench's log TEXT gives for range COARSE."""
    match = re.search(rf"(?m)^code_range{coarse} = (\d+)$", text)
    if not match:
        raise SystemExit(f"im3_rank: {log_path} has no code_range{coarse}")
    return int(match.group(1))


def simulate(run_dir, coarse, code, out_dir):
    os.makedirs(out_dir, exist_ok=True)
    with open(os.path.join(out_dir, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    # the bench's deck names its header and netlist in RUN_DIR by absolute paths
    source = measure.read_text("im3_rank", os.path.join(run_dir, f"im3_{coarse}.sp"))
    saves, lets, vectors = [], [], []
    for block, (_, _, devices) in BLOCKS.items():
        saves += [device(name) for name, _ in devices]
        terms = " + ".join(f"({sign}) * {device(name)}" for name, sign in devices)
        lets.append(f"let i_{block} = 0.5 * ({terms})")
        vectors.append(f"i_{block}")
    control = CONTROL.format(coarse=coarse, code=code, f_low=18.5e6, f_high=21.5e6, amplitude=im3.TONE_AMPLITUDE,
                             t_end=im3.T_TWO_TONE, saves=" ".join(saves), lets="\n".join(lets),
                             vectors=" ".join(vectors))
    try:
        deck = bench_run.replace_control(source, control + INJECT)
    except ValueError as error:
        raise SystemExit(f"im3_rank: {error}")
    bench_run.ngspice("im3_rank", out_dir, "rank", deck)


def report(code, out_dir):
    """Print the ranking read from OUT_DIR; exit non-zero when a record is unreadable or the sum misses BP."""
    try:
        tone, sides = analyse(out_dir)
        text = lines(code, tone, sides)
    except ValueError as error:
        raise SystemExit(f"im3_rank: {error}")
    print("\n".join(text))
    misses = closure_misses(tone, sides)
    if misses:
        raise SystemExit("im3_rank: the shares do not add up to BP's own product, so the ranking does not "
                         "account for it:\n  " + "\n  ".join(misses))


def main(run_dir, coarse, out_dir):
    log_path = os.path.join(run_dir, "command.log")
    code = found_code(measure.read_text("im3_rank", log_path), coarse, log_path)
    simulate(run_dir, coarse, code, out_dir)
    report(code, out_dir)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    try:
        coarse = int(sys.argv[2])
    except ValueError:
        raise SystemExit(__doc__)
    if coarse not in (0, 1):
        raise SystemExit(__doc__)
    main(sys.argv[1], coarse, sys.argv[3])
