# Crossings: the blocks at the corners between the specification's corners

Run outside CI, on the schematic, on 2026-12-24, on the tree of this note;
the figures below are from that run. Corners beyond the specification's five
(`benches/corner.sh BENCH CORNER` for the bias, DAC and comparator decks; for
the core `signoff sim build/crossings/lawtune.toml ring --schematic --corner
ss_cold,ff_hot,ss_lowrc,ff_highrc -j 1` through a scratch configuration in
build/, not committed: a copy of signoff/lawtune.toml and its limits with
ss_lowrc and ff_highrc added beside the five corners, since signoff needs tt):

| name | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.7 V | -40 C | high |
| ff_hot | ff | 1.7 V | 85 C | low |
| ss_lowrc | ss | 1.7 V | -40 C | low (passives fast against slow transistors) |
| ff_highrc | ff | 1.7 V | 85 C | high (passives slow against fast transistors) |

## Bias (benches/bias.sp at 1.7 V)

| corner | DAC reference (uA) | at vdd - 1 V (uA) | vcm (V) |
|---|---|---|---|
| ss_cold | 14.72 | 14.74 | 1.133 |
| ff_hot | 14.97 | 14.97 | 1.133 |
| ss_lowrc | 14.72 | 14.74 | 1.133 |
| ff_highrc | 14.97 | 14.97 | 1.133 |

vcm is a ratio of equal res_high_po units, so the resistor corner does not move it.

## DAC (benches/dac.sp at 1.7 V, fed 15 uA)

| corner | LSB on itail1 (uA) | worst DNL (LSB) | half cell (LSB) | itail1 at code 63 with half (uA) | compliance 0.6 to 1.0 V (%) |
|---|---|---|---|---|---|
| ss_cold | 1.047 | 0.205 | 0.446 | 80.18 | 0.76 |
| ff_hot | 1.072 | 0.176 | 0.471 | 82.08 | 0.68 |
| ss_lowrc | 1.047 | 0.205 | 0.446 | 80.18 | 0.76 |
| ff_highrc | 1.072 | 0.176 | 0.471 | 82.08 | 0.68 |

The DAC has no passives, so the RC crossings equal their transistor corners.
The worst DNL was 0.005 LSB at tt and at these corners while every unit was
its own instance; with one multi-finger device a bit it is 0.005 LSB at tt but
0.18 to 0.21 LSB at ss and ff. The cause has not been traced; monotonicity
holds. The step spans 0.952 to 1.205 LSB at ss_cold and ss_lowrc and 0.824 to
1.045 LSB at ff_hot and ff_highrc (0.996 to 1.005 at tt), all at 1.7 V, from
copies of the DAC deck in build/ that also print the smallest and largest
step (`vecmin` and `vecmax` of the steps over the LSB).

## Comparator (benches/comp.sp at 1.7 V, no mismatch)

| corner | offset (mV) | delay at 1 mV overdrive (ns) | at 0.5 mV (ns) |
|---|---|---|---|
| ss_cold | 0.025 | 3.62 | 4.02 |
| ff_hot | 0.025 | 3.86 | 4.06 |
| ss_lowrc | 0.025 | 3.62 | 4.02 |
| ff_highrc | 0.025 | 3.86 | 4.06 |

The SAR takes dec on the falling edge, 25 ns after the comparator's clock
rises, so a 4 ns decision leaves 21 ns.

## Core (ring bench, free ring-down Q at five settings)

| corner | coarse 0 code 0 | coarse 0 code 63 | coarse 1 code 0 | coarse 1 code 32 | coarse 1 code 63 |
|---|---|---|---|---|---|
| ss_cold | 10.37 | 9.68 | 11.01 | 10.42 | 10.06 |
| ff_hot | 10.63 | 8.51 | 11.63 | 10.43 | 9.40 |
| ss_lowrc | 11.12 | 10.35 | 12.24 | 11.57 | 11.13 |
| ff_highrc | 9.96 | 8.06 | 10.55 | 9.51 | 8.64 |

The resonator decays at every setting of every crossing (ring row: at most
30). Q at the crossings spans 8.1 to 12.2 over the whole tuning range, the
ends of which a calibration does not pick; the crossings move no block out of
its function, so no new row is needed.

## Start-up (startup bench, schematic, 2026-12-25)

`python3 benches/crossings.py`, then `signoff sim build/crossings/lawtune.toml
startup --schematic --corner
ss_lowrc_hot,ss_lowrc_cold,ff_highrc_cold,ff_highrc_hot --samples 0 -j 2` on
fb97f27 (the whole IP as schematics, the temperature-tracking bias; the four
crossings that benches/crossings.py writes, not the two of the tables above). The rows compare the core at the coarse vote's eight sampling edges
with the vote's setting held and settled, at the same phase of the tone:

| crossing | cm_mv (at most 20) | amp_pct (at most 5) | reference_pct (at most 1) | DAC reference (uA) | held BP's CM against vcm (mV) |
|---|---|---|---|---|---|
| ss_lowrc_hot | 0.052 | 0.024 | 0.0007 | 34.44 | +19.09 |
| ss_lowrc_cold | 0.089 | 0.036 | 0.0018 | 18.01 | -6.42 |
| ff_highrc_cold | 2.324 | 0.100 | 0.0035 | 7.90 | +15.60 |
| ff_highrc_hot | 0.470 | 0.047 | 0.0000 | 14.27 | +19.45 |

All three rows are met at every crossing. The largest common-mode residue is
BP's at the vote's first edge at ff_highrc_cold (-2.32 mV), where the
reference is lowest. The CMFBs' static error against vcm (last column, read on
the held run) no longer enters the rows.

## Calibration and IM3 with the quarter-size slices (cal and im3 benches, 2026-12-25)

`python3 benches/crossings.py`, then `signoff sim build/crossings/lawtune.toml
cal --corner ss_lowrc_hot,ss_lowrc_cold,ff_highrc_cold,ff_highrc_hot --samples
0 -j 4` on the extracted core (DAC, comparator and bias as schematics), and
`signoff sim build/crossings/lawtune.toml im3 --schematic --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_lowrc_hot,ss_lowrc_cold,ff_highrc_cold,ff_highrc_hot
--samples 0 -j 4` on the schematic, both on the circuits of 78e7d65 (the cell
of notes/im3-ranking.md). IM3 is two 25 mVpp tones at 19.5 and 20.5 MHz.

| crossing | found (range, code) | fc (MHz) | Q | gain (dB) | noise (nV/rtHz) | power (mW) | IM3 at the found setting (dBc) | im3 bench, schematic: range L (code) / range H (code) (dBc) |
|---|---|---|---|---|---|---|---|---|
| ss_lowrc_hot | L, 11 | 19.82 | 9.46 | -0.30 | 138.9 | 2.53 | -60.8 | -57.8 (8) / -49.9 (2, outside 8 to 56) |
| ss_lowrc_cold | L, 12 | 20.01 | 11.00 | -0.66 | 129.7 | 1.30 | -47.1 | -45.6 (9) / -37.4 (5, outside) |
| ff_highrc_cold | H, 48 | 20.09 | 10.61 | +0.27 | 99.9 | 1.66 | **-43.2** | -46.4 (63, outside) / **-42.5** (42) |
| ff_highrc_hot | H, 53 | 19.88 | 9.16 | +1.07 | 102.5 | 2.82 | -55.6 | -59.0 (63, outside) / -53.6 (46) |

On the schematic ss_lowrc_cold's range-L lock (L, 9) reads -45.6 dBc, a miss
of the -46 dBc that the project asks at each range's lock (the calibration
there ends at (L, 12) on the extracted core, -47.1 dBc). These crossing
figures are of 78e7d65, before Gm1's and Gm2's tails went to three times
their width and the loads to L = 4, which raised Q by about 2 % at the
corners (notes/im3-ranking.md); they were not re-run on the final circuits
except ff_highrc_hot ((H, 51), Q 9.31, IM3 -55.6 dBc, 2.75 mW) and
ss_lowrc_hot ((L, 10), Q 9.67, noise 144.4 nV/rtHz, IM3 -60.6 dBc, 2.45 mW),
cal bench on the extracted core of d72b7df's circuits, 2026-12-25.

The project's IM3 target at the found setting, -46 dBc, is missed at
ff_highrc_cold (-43.2 dBc; -41.1 dBc at (H, 39) with the half-size slices, cal
bench on 194453d through a scratch configuration); the specification's -40 dBc is met at every
crossing. ff_highrc_hot's lock at (H, 53) is three codes from the top of the
codes a calibration ends on: range H now reaches less far, and the DAC's span
is the temperature-bias work's to set. The power row holds at tt only; the
hot crossings draw 2.53 and 2.82 mW.

## The final circuits at the crossings (cal, startup, cmfb, ring and drift, 2026-12-25)

`python3 benches/crossings.py`, then `signoff sim build/crossings/lawtune.toml
cal startup cmfb ring drift --corner
ss_lowrc_hot,ss_lowrc_cold,ff_highrc_cold,ff_highrc_hot --samples 0 -j 3` on
the extracted core of 0e52f03 (the quarter slices, Gm1's and Gm2's tails three
times as wide, the loads at L = 4; DAC, comparator and bias as schematics).
These figures replace the sections above for the circuits as they stand.

| crossing | found (range, code) | fc (MHz) | Q | IM3 (dBc) | power (mW) | startup cm (mV) / amp (%) / reference (%) | cmfb pm, lowest / highest setting (deg) | ring Q, five settings | drift at 27 C (%) / supply step (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_lowrc_hot | L, 10 | 19.75 | 9.67 | -60.59 | 2.45 | 0.064 / 0.018 / 0.0007 | 71.7, 73.5 / **refused: CM impedance -3281 and -2597 ohm at DC** | 3.72 to 11.23 | 3.61 / 0.84 |
| ss_lowrc_cold | L, 12 | 20.10 | 11.19 | -46.26 | 1.30 | 0.145 / 0.037 / 0.0017 | 73.3, 74.1 / **refused: two-pole fit fails (first-order response)** | 10.28 to 12.36 | 3.61 / 0.95 |
| ff_highrc_cold | H, 48 | 20.20 | 10.81 | **-42.29** | 1.66 | 5.87 / 0.455 / 0.0032 | 73.7, 75.0 / 73.3, 75.5 | 10.28 to 11.28 | 2.86 / 0.48 |
| ff_highrc_hot | H, 51 | 19.86 | 9.31 | -55.60 | 2.75 | 0.615 / 0.106 / 0.0000 | 73.9, 75.7 / 78.5, 82.6 | 8.62 to 10.63 | 2.82 / 0.49 |

What fails there, not mended in this change and listed in signoff/pending
(crossings-top-codes): at ss with low R and C, the highest setting (H, 63)
does not hold its common mode near vcm, as ff_hot's did before the wider
tails: at 85 C the equilibrium the node sets find is a latch (negative CM
impedance, ring Q 3.72 there), at -40 C the loop's response is first order.
The reference is highest at the hot crossing (34 uA), so the top code carries
the most current of any corner or crossing; no search reaches (H, 63) there
(the lock is (L, 10)). IM3 at ff_highrc_cold's found setting, -42.29 dBc,
misses the project's -46 (im3_found's row reads the five corners only; the
specification's -40 is met). The drift row misses at the crossings as at the
corners (signoff/pending, drift). The start-up rows and ring Q meet their
limits at every crossing.

## Kit cells as laid out and five delay gates (cal and startup, 2026-12-26)

`python3 benches/crossings.py build/crossings` then `signoff sim
build/crossings/lawtune.toml cal startup --corner
ss_lowrc_hot,ss_lowrc_cold,ff_highrc_cold,ff_highrc_hot --samples 0 -j 8` on
the extracted core of 5b29e3c (notes/clock-path-kit-cells.md). cmfb, ring and
drift hold no kit cells and were not run again.

| crossing | found (range, code) | fc (MHz) | Q | IM3 (dBc) | power (mW) | lock offset, systematic (%) | clock delay, cal bench (ns) | startup cm (mV) / amp (%) / reference (%) |
|---|---|---|---|---|---|---|---|---|
| ss_lowrc_hot | L, 10 | 19.75 | 9.67 | -60.55 | 2.45 | +0.00 | 3.375 | 0.064 / 0.029 / 0.0007 |
| ss_lowrc_cold | L, 12 | 20.10 | 11.19 | -46.22 | 1.30 | +0.92 | 3.025 | 0.145 / 0.024 / 0.0018 |
| ff_highrc_cold | H, 48 | 20.20 | 10.81 | **-42.33** | 1.66 | +1.15 | 2.342 | 5.87 / 0.458 / 0.0033 |
| ff_highrc_hot | H, 52 | 19.97 | 9.29 | -55.30 | 2.79 | +0.12 | 3.168 | 0.615 / 0.098 / 0.0000 |

The settings are those of the kit netlists with eight gates but at
ff_highrc_hot, one code higher ((H, 51), 19.86 MHz before): its lock lies
within one step of where it was. fc lies within 19.75 to 20.20 MHz, and the
start-up rows are met at the four crossings. ff_highrc_cold's IM3 (-42.33 dBc
against -42.29) stays in signoff/pending (crossings-top-codes).
