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
phase; their sum is compared with BP's own product (closure). Outside CI:
notes/im3-ranking.md.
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
    t = np.asarray(t)
    v = np.asarray(v)
    spacing = F2 - F1
    periods = int(math.floor((t[-1] - im3.T_TWO_TONE_START) * spacing * (1 + 1e-9)))
    span = periods / spacing
    count = int(round(span / 0.1e-9))
    grid, values = measure._resample(t, v, im3.T_TWO_TONE_START, span / count, count)
    return {f: 2 * np.mean(values * np.exp(-2j * math.pi * f * grid)) for f in freqs}


def transimpedance(path, name):
    freq, vectors = measure.read_wrdata(path, [name])
    return freq, vectors[name]


def interpolate(freq, values, f):
    return complex(np.interp(f, freq, values.real) + 1j * np.interp(f, freq, values.imag))


def main(run_dir, coarse, out_dir):
    log_path = os.path.join(run_dir, "command.log")
    text = open(log_path).read()
    match = re.search(rf"(?m)^code_range{coarse} = (\d+)$", text)
    if not match:
        raise SystemExit(f"im3_rank: {log_path} has no code_range{coarse}")
    code = int(match.group(1))
    os.makedirs(out_dir, exist_ok=True)
    with open(os.path.join(out_dir, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    # the bench's deck names its header and netlist in RUN_DIR by absolute paths
    source = open(os.path.join(run_dir, f"im3_{coarse}.sp")).read()
    saves, lets, vectors = [], [], []
    for block, (_, _, devices) in BLOCKS.items():
        saves += [device(name) for name, _ in devices]
        terms = " + ".join(f"({sign}) * {device(name)}" for name, sign in devices)
        lets.append(f"let i_{block} = 0.5 * ({terms})")
        vectors.append(f"i_{block}")
    control = CONTROL.format(coarse=coarse, code=code, f_low=18.5e6, f_high=21.5e6, amplitude=im3.TONE_AMPLITUDE,
                             t_end=im3.T_TWO_TONE, saves=" ".join(saves), lets="\n".join(lets),
                             vectors=" ".join(vectors))
    deck = bench_run.replace_control(source, control + INJECT)
    bench_run.ngspice("im3_rank", out_dir, "rank", deck)

    t, rec = measure.read_wrdata(os.path.join(out_dir, "rank_tran.dat"),
                                 ["vbp", "v(bpp)", "v(bpn)", "v(lpp)", "v(lpn)", "v(inp)", "v(inn)"] + vectors)
    freqs = [F1, F2] + list(PRODUCTS.values())
    bp = spectrum(t, rec["vbp"], freqs)
    tone = (abs(bp[F1]) + abs(bp[F2])) / 2
    z = {"bp": transimpedance(os.path.join(out_dir, "z_bp.dat"), "zbp"),
         "lp": transimpedance(os.path.join(out_dir, "z_lp.dat"), "zlp")}
    print(f"code = {code}")
    for side, f_im in PRODUCTS.items():
        total = 0
        print(f"bp_{side}_dbc = {20 * math.log10(abs(bp[f_im]) / tone):.2f}")
        for block, (node, (plus, minus), _) in BLOCKS.items():
            current = spectrum(t, rec[f"i_{block}"], freqs)
            vin = spectrum(t, rec[plus] - rec[minus], freqs)
            admittance = {f: current[f] / vin[f] for f in (F1, F2)}
            slope = (admittance[F2] - admittance[F1]) / (F2 - F1)
            linear = admittance[F1] + slope * (f_im - F1)
            generated = current[f_im] - linear * vin[f_im]
            share = interpolate(*z[node], f_im) * generated
            total += share
            print(f"{block}_{side}_dbc = {20 * math.log10(abs(share) / tone):.2f} "
                  f"phase {math.degrees(cmath.phase(share / bp[f_im])):.0f} deg")
        print(f"sum_{side}_dbc = {20 * math.log10(abs(total) / tone):.2f} "
              f"phase {math.degrees(cmath.phase(total / bp[f_im])):.0f} deg")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(sys.argv[1], int(sys.argv[2]), sys.argv[3])
