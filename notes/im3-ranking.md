# IM3: which transconductor makes it, and the loop pairs' cell

Design runs for E4 and B5 of the review, 2026-12-25. "Schematic" runs use the
core's netlist with estimated junction areas; "extracted" runs the drawn core
(Magic), the DAC, comparator and bias as schematics. Two sessions' runs
stand here: I0, R0 (old cell), P0, K1 to K6 and the degeneration and
larger-tail sizings ran in an earlier session of the same day and were not
repeated in the one that took the cell (their scratch candidates were not
kept, so they are marked "earlier session" where used); I1, I1x, R1 (both
rows), P1, C1, O1, S3, K25 and the 16-finger trial ran in the session that
took the cell. Candidates were written by benches/cell_candidate.py or,
before it was committed, by a scratch writer of the same rules.

Runs:

- I0 (earlier session): `signoff sim build/crossings/lawtune.toml im3 --schematic --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_lowrc_hot,ss_lowrc_cold,ff_highrc_cold,ff_highrc_hot
  --samples 0` on the circuits of 5d5632e (the cell as it was: slices half
  their pairs). The im3 bench finds each range's lock by the calibration's
  rule on .ac with that range held, then runs two 25 mVpp tones there.
- K1 to K6 (earlier session): the same bench on candidates written by a
  scratch writer of the rules that `python3 benches/cell_candidate.py NAME
  'REGEX=FACTOR[:NF]'` now applies, from the same circuits (the rules are
  given with each candidate below).
- R0 (earlier session), R1: `python3 benches/im3_rank.py RUN_DIR COARSE OUT` on I0's ss_cold
  (range H) and ff_cold (range L) folders, on the 16-finger trial's ss_cold
  folder and on I1's (range H): each pair's own distortion current at
  2 f1 - f2 and 2 f2 - f1, carried to BP.
- P0 (earlier session), P1: `python3 benches/pair_study.py RUN_DIR OUT [CORE]`: the core alone
  with ideal tails bisected to its lock in each range (overdrive, Q, gain,
  noise, tuning exponent, tail and load margins, IM3, supply current).
- I1: I0's command on the cell as it now stands (the circuits of 78e7d65);
  I1x: `signoff sim signoff/lawtune.toml im3 --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0` on its extracted core.
- C1: `signoff sim signoff/lawtune.toml cal --corner C --samples 0` on the
  extracted core of 78e7d65 (the four crossings in notes/crossings.md).
- O1: `signoff sim signoff/lawtune.toml optable --schematic --corner C --at
  slice=S --at code=N` at the densest settings the calibration finds (the
  crossings through build/crossings/lawtune.toml).

## Ranking (R0, R1)

At the coldest setting any corner takes, the shares of BP's upper product
(2 f2 - f1), in dBc of the tones, and their sum against BP's own product:

| setting (run) | Gm1 | Gm2 | GmIn signal | GmIn damping | sum | BP |
|---|---|---|---|---|---|---|
| ss_cold, (H, 28), old cell (R0) | -50.7 | -47.3 | -54.5 | -66.3 | -40.8 | -41.3 |
| ff_cold, (L, 13), old cell (R0) | -53.7 | -50.0 | -57.5 | -71.4 | -43.7 | -44.3 |
| ss_cold, (H, 39), 16-finger trial (R1) | -55.2 | -51.6 | -55.7 | -70.0 | -44.5 | -44.9 |
| ss_cold, (H, 35), the cell taken (R1) | -52.8 | -49.4 | -55.8 | -70.3 | -42.7 | -43.3 |

The shares add in phase (within 10 degrees). Gm2 leads: it has Gm1's density
and LP swings about 1.15 times BP. GmIn's signal pair (gm/ID about 20) is
the smallest of the three at the old cell and comes level with Gm1 once the
loop pairs' overdrive rises; the damping pair does not count. So the loop
pairs' overdrive at the coldest locks sets IM3, and beyond about 4 dB more
the signal pair would need work too.

## Why the cold locks sit at low overdrive

At a fixed gm (fixed fc, C), a pair's overdrive goes as 1/W. Range H adds
the slice (width s times the pair's) on the same tail: the loop pairs run at
1/(1+s) of range L's density, and at the old s = 0.5 at two thirds. The cold
corners that take range H (ss_cold, and ff with high R and C at -40 C) lock
there at the lowest overdrive of any setting (P0: 0.136 V at ss_cold H,
against 0.207 V in range L at the same corner). The fast cold corner takes
range L at a low code (ff_cold, P0: 0.153 V). Over temperature the lock's
overdrive spreads about 2.3 : 1 within a range (mobility and threshold).

## Candidates and their costs

| candidate | IM3 at the worst cold lock (I-runs, schematic) | cost |
|---|---|---|
| old cell (I0) | ss_cold (H, 28) -41.3, ff_highrc_cold (H, 34) -41.3, ff_cold (L, 13) -44.3 | power at tt 2.36 mW (range L, code 34, sign-off run of 194453d) |
| K1, loop and damping pairs 0.9 wide (`'XM[12][PN]=0.9' 'XM[12]S[PN]=0.9' 'XMB[PN]=0.9' 'XMBS[PN]=0.9'`) | ss_cold H -42.6, ff_cold L -45.9 | about +10 % tail current at every lock; at ss with low R and C at 85 C the search's first trial (L, 32) loses its common mode (BP phase -5 deg, 0.15 of its amplitude), so the range-L search runs to code 63: refused |
| K2, the same at 0.85 | ss_cold H -44.3, ff_cold L -46.4 | as K1, and about +17 % current; tails at ss_hot about 50 mV from triode |
| K3, 0.9 and slices 0.8 | ss_cold H -43.9, ff_cold L -45.6 | as K1 |
| degenerated loop pairs (three sizings, resistors in the design run only; earlier session, decks not kept) | 1 to 2 dB at the same overdrive | about +15 % current for the same gm, the degeneration resistors' noise, a lower tuning exponent |
| narrower pairs with larger tails and vcm at 0.7 vdd (two sizings; earlier session, decks not kept) | ss_cold H -44.1 to -44.8 | power at tt 2.9 mW or more: breaks the 2.7 mW row |
| K4, slices 0.4 of their pairs (damping slice alike) | ss_cold H -43.1, ff_highrc_cold H -41.5 | none at tt (tt takes range L) |
| K5, slices 0.3 | ss_cold H -43.7, ff_highrc_cold H -42.9, ff_cold L -43.8 | none at tt; range H's codes rise (ss_hot (H, 36)) |
| K6, slices 0.2 | ss_cold H -44.0, ff_highrc_cold H -43.4 | ff_cold's range-H lock moves into the codes a calibration ends on, at (H, 8), -38.0 |
| 16-finger pairs of 2.8 um with quarter slices in one diffusion (I-run on that netlist, C1 at ss_hot) | ss_cold H -44.9, ff_highrc_cold H -44.2, ff_cold L -44.8 | narrow fingers give less gm per current: ss_hot locks at (H, 51) on the extracted core (31 before), Q 8.11, 3.28 mW there; ff_cold's range-H lock at (H, 8), -40.6: refused |
| slices a third of their pairs, damping slice alike (S3) | ss_cold (H, 32) -42.6, ff_highrc_cold (H, 39) -41.6, ff_cold (L, 13) -43.8 | none at tt; 0.6 to 0.9 dB short of the quarter, and ff_cold's range-H lock still two codes from the codes a calibration ends on |
| taken: slices a quarter of their pairs, in their own diffusions, damping slice 0.29 of its pair (I1) | ss_cold (H, 35) -43.3, ff_highrc_cold (H, 42) -42.5, ff_cold (L, 13) -43.6 | see below |

Costs of the cell taken, against the old cell:

- Power at tt: 1.87 mW (C1; tt now takes range H at (H, 21)); in range L
  tt draws as before (P1: the core 1129 uA in range L, 895 uA in range H).
  ss_hot now locks at (H, 46) against (H, 31) and draws 3.05 mW there, the
  hot crossings 2.53 and 2.82 mW; the power row holds at tt only.
- Noise at the worst corner: 138.3 nV/rtHz at ff_hot (range L, unchanged;
  C1), 138.9 at ss_lowrc_hot (crossing); range H reads lower (100 to 113).
- Tuning exponent d ln fc / d ln I (P1, range H): 0.45 at tt, 0.50 at
  ss_cold, 0.36 at ss_hot (P0: 0.53 at ss_cold, 0.41 at ss_hot).
- Headroom at the densest settings the calibration finds (O1, schematic):
  tails 90 mV and loads 182 mV above saturation at ss_hot (H, 46); 135 and
  197 mV at ff_highrc_hot (H, 53); 105 and 214 mV at ss_lowrc_hot (L, 11).
- Q and gain in range H (C1): 10.67 and +0.96 dB at tt, 9.15 and +1.19 dB at
  ss_hot, 10.85 and +0.54 dB at ss_cold. With the damping slice at 0.41 of
  its pair (the loop slices' old proportion kept) Q fell to 8.64 at ss_hot's
  (H, 46): the damping pair then ran below the loop pairs' density, and its
  gm rose faster with the code. At 0.29 Q holds within 9 to 11.
- Range H reaches less far: ff_highrc_hot locks at (H, 53), three codes from
  the top of the codes a calibration ends on (notes/crossings.md).

## Choice

Taken: the loop pairs keep their width, length and density in range L; the
slices go from half to a quarter of their pairs, so range H runs at 4/5 of
range L's density instead of 2/3, and the damping pair's slice follows
(0.29 of XMBP). It raises the overdrive exactly where the cold corners lock
in range H (ss_cold, the ff high-RC cold crossing) at no cost in range L and
none in power at tt, and leaves the hot corners' search untouched, which the
narrower pairs (K1 to K3) broke. Slices under a quarter (K6) pull the fast
cold corner's range-H lock into the codes a calibration ends on, where its
overdrive is lowest of all. The slices' fingers are half as wide as the
pairs' so that each stays common-centroid in four fingers a side; a
single-diffusion version with all fingers at that width (16-finger pairs)
lowered the pairs' gm per current at every corner and was refused for its
hot-corner codes and Q.

The slices' fingers (2.8 and 2.1 um) are half as wide as their pairs', and
the damping slice's (0.735 um) under a third of its pair's: narrow fingers
give less gm per current (the 16-finger trial), so "a quarter" and "4/5 of
the density" are width ratios, not measured gm shares, and the model bench's
slice share (0.2) is the same width ratio.

What stays: the fast cold corner in range L (ff_cold, (L, 13) on the
schematic) is not helped by any density change in range H. Its overdrive is
set by range L's width, which the hot crossing's search bounds (K1 to K3).
Closing it needs the reference and DAC span of the temperature-bias work
(a reference that follows the loop pairs' gm lets range L's width narrow
without the hot corners' codes running off the top), or a linearised loop
pair at a cost in power and noise.

## Misses, with their figures

- im3_found (the project's row, at most -46 dBc at the found setting): ss_cold
  (H, 40) -44.6 dBc (C1, extracted; -42.2 with the old cell, sign-off run of
  194453d). At the crossings (notes/crossings.md) ff_highrc_cold (H, 48)
  -43.2 dBc. Met at tt (-48.1), ss_hot (-56.9), ff_cold (-46.3) and ff_hot
  (-59.2).
- im3_ranges (at most -46 dBc at each range's lock within codes 8 to 56):
  ff_cold (H, 9) -41.1 dBc and ss_cold (H, 40) -44.7 dBc (I1x, extracted).
  With the old cell ff_cold's range-H lock lay below code 8; the quarter
  slices bring it to code 9 on the extracted core, at the lowest overdrive
  of any setting. A part of ff_cold's process takes range L at the vote; its
  range-H lock is read because the row reads every range that can lock.
- The aim of -50 dBc at every corner: missed at tt (-48.1), ss_cold (-44.6)
  and ff_cold (-46.3), and at ss_lowrc_cold (-47.1) and ff_highrc_cold
  (-43.2).
- Attempts recorded above: narrower loop pairs (K1 to K3), degeneration
  (three sizings), narrower pairs with larger tails (two), higher density in
  range H (K4 to K6, S3, the 16-finger pairs, the cell taken). What is left
  needs range L's overdrive raised at ff_cold without the hot crossing's
  search losing its common mode, which is the DAC span's and reference's
  work, and the signal pair's share (level with Gm1's, R1) cut as well.

## With the common-mode fix

Gm1's and Gm2's tails went to three times their width and the fixed loads to
L = 4, to hold the common mode at ff_hot's top codes
(notes/cm-top-codes-unstable.md). In the sign-off run of .ci/run on a clean
clone of d72b7df (run Y of notes/review.md, extracted core) Q rose a little
(ff_cold 11.10 against 10.86, tt 10.85 against 10.67) and IM3 with it: -44.02
dBc at ss_cold (H, 40), -45.13 at ff_cold (L, 16), -48.66 at tt (H, 20); the
im3 bench reads -39.74 dBc at ff_cold's range-H lock (H, 9). Noise at ff_hot
rose to 143.6 nV/rtHz (the shorter loads' own noise), power at tt is 1.83 mW.
These are the figures that signoff/pending carries.

Aims against the run above: power at tt 1.83 mW (aim 2.5, met); noise at most
143.6 nV/rtHz at the five corners and 144.4 at ss_lowrc_hot (aim 145, met);
gain within -0.64 to +1.33 dB (aim 1.5, met); CM phase margin at least 70.8
deg (aim 55, met); Q 9.39 to 11.10, so the aim of 9 to 11 is missed at
ff_cold (11.10; the row is 8 to 12): the wider tails and shorter loads that
hold ff_hot's top codes raised it from 10.86, and lowering it with a wider
damping pair would lower Q in both ranges everywhere, which was not tried.
IM3 at most -50 dBc at every corner: missed, as listed above.
