# Design review items and the runs that answer them

The review cases themselves are in doc/design_review.rst. This file says what
was run for each and what it showed. Runs of the sections up to "R1 to R4",
all on 2026-12-24, on the tree of those sections (the later sections name
their own runs and commits), the cal deck's trtol setting included (notes/cal-run-time.md); a
figure from an earlier design is marked as such where it is used:

- S: the schematic at every corner, `signoff sim signoff/lawtune.toml cal cmfb
  ring --schematic --samples 0` (the core without wiring capacitance: its
  wire-estimate capacitors went when the layout came).
- O: `signoff sim signoff/lawtune.toml optable --schematic --corner C --at
  slice=S --at code=N` at the setting that S found at each corner.
- X: the extracted core (DAC, comparator and bias as schematics), from the
  sign-off run of .ci/run on a clean clone of 5ebce7b (2026-12-24, 28 min 51 s).
- Design runs outside the repository's benches are named where they are used.
- The sweep bench on the extracted core (`signoff sim signoff/lawtune.toml
  sweep --corner ss_hot,ff_cold`): ss_hot range L 8.65 to 18.20 MHz, range H
  10.02 to 23.18 MHz, range H at code 20 16.55 MHz, range L at code 56 6.5 %
  above it; ff_cold range L 14.17 to 33.14 MHz, range H 16.32 to 40.67 MHz,
  overlap 15.7 %.

## Part 1 targets on the schematic (run S, and O for margins and gm/G)

| target | tt | ss_hot | ss_cold | ff_cold | ff_hot | met |
|---|---|---|---|---|---|---|
| coarse, code found | 0, 30 | 1, 32 | 1, 14 | 0, 10 | 0, 31 | codes 8 to 56: yes |
| fc within 1 % (MHz) | 20.04 | 19.95 | 20.03 | **20.34 (+1.68 %)** | 20.12 | no at ff_cold |
| tails and loads above VDSsat (mV), at least 50 | 220 / 319 | 177 / 261 | 227 / 393 | 362 / 443 | 172 / 246 | yes |
| integrator gm/G, LP / BP, at least 60 | 104 / 85 | 105 / 86 | 139 / 111 | 131 / 106 | 88 / 73 | yes |
| Q, 9 to 11 | 9.93 | 9.58 | 10.72 | **11.06** | 9.76 | no at ff_cold (by 0.06) |
| gain within 1.5 dB | -0.30 | -0.23 | -0.65 | -0.76 | -0.21 | yes |
| noise (nV/rtHz), at most 145 | 129.1 | 125.4 | 113.9 | 134.6 | **145.6** | no at ff_hot (by 0.6) |
| IM3 (dBc), at most -46 | -54.4 | -51.9 | **-41.6** | **-42.5** | -56.2 | no at ss_cold and ff_cold |
| power at tt (mW), at most 2.5 | 2.06 | | | | | yes |
| CM phase margin (deg), at least 55 | 71.4 | 73.7 | 75.4 | 68.6 | 69.8 | yes |

Tails and loads: the smallest of the Gm1, Gm2 and GmIn tails, and of the Gm1,
Gm2 and GmIn fixed loads. Q at the other coarse setting of each corner, from
the ring bench (free ring-down) at the ends and middle of both ranges, lies in
8.1 to 12.4 (run S); the sweep bench gives Q over every setting.

The misses, written down:
- fc at ff_cold: at code 10 one step is 2.2 % of fc (the DAC's 13 fixed units
  make the low codes coarse), so the half cell leaves up to about 1.1 % either
  way; ff_cold is the fastest corner and locks lowest.
- Q at ff_cold: 11.06 against 11; the lowest overdrive gives the most excess
  phase.
- Noise at ff_hot: 145.6 against 145; the row's limit is 160.
- IM3 at ss_cold and ff_cold: the corners that lock at the lowest overdrive
  (about 130 to 150 mV, from probe runs of the design at the time, not repeated): ff_cold at code 10 of range L, and ss_cold, which took
  range H at code 14 on a vote read before the core had settled (E1 below). The slice does
  not lift the fast corner's overdrive (notes/coarse-step-comparison.md); the
  row's limit is -40 dBc.

## L1 to L7

| ID | Answered by | Result |
|---|---|---|
| L1 | cal (coarse beside code), sweep, optable | Every corner locks (run S above; run X below). Sweep on the extracted core at ss_hot and ff_cold as listed at the top. Tails at least 172 mV above VDSsat at the found setting of every corner (O). |
| L2 | cal at every corner; .noise ranking (benches/noise_rank.py) | Run S: 113.9 to 145.6 nV/rtHz. Ranking at ff_hot in notes/noise-hot.md: loop pairs 64 %, Gm1 and Gm2 fixed loads 21 %. |
| L3 | cal at every corner | -41.6 dBc (ss_cold) to -56.2 (ff_hot), run S; the -46 dBc target is missed at ss_cold and ff_cold (above). |
| L4 | cal, ring, cmfb | Q 9.58 to 11.06 at the found settings (S); free ring-down Q 8.1 to 12.4 over five settings of both ranges at every corner; CM phase margin at least 68.6 deg. |
| L5 | cal shares; design run with the clock 1 ns later | See "Lock offset" below. |
| L6 | comparator offset runs; cal's smallest samples | See "Comparator offset and the leading trials" below. |
| L7 | benches/cmfb_break.py: each node's CM loop broken at its CMFB sense gates (schematic, tt and ff_cold) | Within 0.95 to 4.06 deg of the fit at all eight cases; see "CM loop gain" below. |

### Lock offset (L5, P5)

The cal bench prints each share in % of 20 MHz with its sign. From run S:

| share | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| total fc offset | +0.22 | -0.28 | +0.15 | +1.68 | +0.61 |
| input path's lag | +0.23 | +0.34 | +0.33 | +0.26 | +0.27 |
| loop compression at the calibration amplitude | +0.35 | +0.40 | +0.93 | +0.71 | +0.30 |
| comparator clock delay (late sample) | -0.76 | -0.76 | -0.65 | -0.51 | -0.73 |
| half cell | +0.44 | +0.40 | +0.88 | +1.08 | +0.42 |
| rest: rounding within the step, comparator | -0.04 | -0.66 | -1.33 | +0.14 | +0.35 |
| clock delay from the tone's crossing (ns) | 1.20 | 1.15 | 1.11 | 0.89 | 1.13 |

Before the two delay gates went into the clock path every corner locked high
(+0.50 to +1.26 %, cal on the schematic of that earlier design, not repeated);
the gates add about 0.8 ns at tt and moved every corner down by about 0.5 %
(the same earlier runs). A design run of the cal
bench at tt with the bench's clock 1 ns later (`LAWTUNE_CAL_CLOCK_LATE_NS=1
signoff sim signoff/lawtune.toml cal --corner tt --schematic --samples 0`,
2026-12-24, with the gates) moved the clock share from -0.76 % to -1.39 % and
fc from 20.04 MHz (code 30) to 19.85 MHz (code 29): -0.96 %, one code, against
the -0.63 % that the clock share moved (the rest is the step).

### Comparator offset and the leading trials (L6, S2)

`benches/comp_offset_mc.sh 30 CORNER` (kit mismatch, seeds 1 to 30, one
comparator alone): sigma 0.864 mV at tt, 0.849 mV at ss_cold and 0.836 mV at
ff_cold, 3 sigma 2.5 to 2.6 mV.

Smallest |BP| at the eight decision edges of the coarse trial and of the first
current trial (cal, mV):

| run | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S, coarse trial | 1.43 | -7.72 | -2.02 | 1.50 | 3.34 |
| S, first current trial | 1.56 | -16.72 | 7.96 | 6.52 | -5.62 |

Three times the 3-sigma offset is 7.6 mV; most leading trials have a smaller
sample somewhere in their eight. Two causes: a corner whose fc lies near 20 MHz
at a trial's setting samples near zero by definition (tt, ss_cold at the
coarse vote), and then either answer ends within the overlap of the ranges or
within a step of the right code; and at ff_cold the first two of the coarse
trial's eight samples still carry the start-up transient (-1.7 and -1.0 mV at
ff_cold on the extracted core, the other six +2.8 to +11.5 mV: BP at the eight
sampling instants in run X's tran_cal.dat), so the vote
holds by six to two. The 8-seed cal runs at ss_cold and ff_cold below are the
test of both with mismatch.

### Mismatch at the cold corners (outside CI)

`signoff sim signoff/lawtune.toml cal --corner ss_cold,ff_cold --samples 8 -j 6`
on the extracted core (kit mismatch, the sign-off's fixed seeds 1 to 8), once:

| corner | coarse | codes | fc (MHz) | Q | IM3 (dBc) | smallest coarse-trial sample (mV) |
|---|---|---|---|---|---|---|
| ss_cold | 1 in all eight | 16 to 18 | 19.97 to 20.23 | 10.12 to 10.93 | -43.3 to -41.4 | -3.27 to -1.00 |
| ff_cold | 0 in all eight | 12 to 13 | 20.03 to 20.25 | 10.28 to 10.98 | -45.8 to -44.5 | -1.36 to 5.20 |

Every seed picks the same range as the nominal run and lands within 1.3 % of
20 MHz; the nominal runs on the extracted core gave 20.19 MHz (ss_cold, range
H, code 17) and 20.37 MHz (ff_cold, range L, code 13).

### CM loop gain (L7)

`python3 benches/cmfb_break.py RUN_DIR OUT_DIR` on the cmfb bench's run folders
of `signoff sim signoff/lawtune.toml cmfb --schematic --corner tt,ff_cold
--samples 0` (2026-12-24, schematic, the core without wiring capacitance). It
breaks each node's CM loop at the gates of its CMFB sense pairs (DC through
1 GH, the ac test through 1 F, the same on both sides), and on BP breaks both
CMFBs that act on the node, Gm2's and GmIn's, at once, so the return ratio is
the node's whole CM loop; the CMFB mirror node, the third pole that a two-pole
fit could hide, is inside the broken loop. The break takes the sense gates'
capacitance (2 to 4 um2 devices) off nodes that carry about 9 pF a side, which
the run leaves out. Phase margin at the crossover (lawtune_measure.loop_phase_margin)
against the cmfb bench's two-pole fit (lawtune_measure.phase_margin), at the
lowest (coarse 0, code 0) and highest (coarse 1, code 63) settings:

| loop, setting | tt loop gain | tt fit | difference | ff_cold loop gain | ff_cold fit | difference |
|---|---|---|---|---|---|---|
| LP, lowest | 74.56 | 73.58 | +0.98 | 71.98 | 71.02 | +0.95 |
| LP, highest | 78.76 | 77.60 | +1.16 | 73.80 | 72.49 | +1.31 |
| BP, lowest | 74.50 | 71.41 | +3.09 | 72.01 | 69.10 | +2.91 |
| BP, highest | 77.35 | 73.29 | +4.06 | 72.13 | 68.62 | +3.51 |

All eight agree within 5 deg, and the fit is the lower figure in each, so the
cmfb bench keeps the fit and prints no loop-gain figure. Below the crossover
the broken-loop return ratio is not a plain one: with one node's CMFB open,
the other node's CM moves with it through the pairs' tails, a second path of
the opposite sign (a probe of the tt, LP, lowest case at 10 Hz: per volt on
LP's sense gates, LP's CM moves +3.3 V, BP's -8.1 V and Gm1's tail node
-6.6 V; read as LP CM to BP CM through Gm2's tail conductance and back through
Gm1's). At tt the LP return ratio is -3.3 at DC (phase 180 deg) and
turns to a lag of 90 deg near 150 kHz; at tt, BP, highest setting, it is 0.78 at
10 kHz, rises through 1 near 100 kHz with a lag of 138 deg, peaks at 2.1 near
0.6 MHz and falls through 1 near 2.6 MHz. The closed-loop CM impedance of the
same runs has no peak below the crossover (at tt, BP, highest setting, 4.82
kohm flat from 10 kHz to 0.6 MHz), so that low crossing is not a resonance of
the closed loop; the margin is read at the crossover, the highest frequency
where |t| falls through 1.

An earlier design run, not kept and not repeated, broke only Gm2's CMFB on BP
(at its load gates), leaving GmIn's closed on the same node; it measured a
different loop and read well above the fit on BP, which is why both are broken
together here.

## P1 to P5

| ID | Answered by | Result |
|---|---|---|
| P1 | optable, sweep at ss_hot | ss_hot locks in range H at code 32 (S) with tails 177 mV and loads 261 mV above VDSsat, gm/G 105 / 86 (O). |
| P2 | cal | One coarse bit; calibration 9.376 us at every corner (188 falling edges); the transient runs to 10.2 us, so power is averaged over six whole tone cycles after done. |
| P3 | tests/test_sar_cosim.py; sweep; cal | Co-simulation cases either side of the boundary (targets 60 and 61 at a held code of 20) and stuck, tied and toggling dec; found codes at every corner 10 to 32 (S). |
| P4 | sweep, ring | No capacitor is switched and the slices add no current; the free ring-down Q at tt is 10.46 at coarse 0, code 0 and 11.22 at coarse 1, code 0 (S). |
| P5 | cal shares | As L5. |

## R1 to R4 at every corner

| ID | Answered by | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| R1 | O: smallest tail / load above VDSsat (mV) | 220 / 319 | 177 / 261 | 227 / 393 | 362 / 443 | 172 / 246 |
| R2 | O: gm/G on LP / BP | 104 / 85 | 105 / 86 | 139 / 111 | 131 / 106 | 88 / 73 |
| R3 | cal: fc shift of the calibration mode (%) | 0.0022 | 0.0036 | 0.0871 | 0.0019 | 0.0019 |
| R4 | cal: fc step at the found code, up / down (%) | 0.95 / 0.96 | 0.88 / 1.09 | 1.95 / 2.01 | 2.23 / 2.19 | 0.69 / 0.90 |

## On the extracted core (run X)

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| coarse, code | 1, 18 | 1, 38 | 1, 17 | 0, 13 | 0, 38 |
| fc (MHz), offset | 20.13, +0.66 % | 19.97, -0.15 % | 20.19, +0.96 % | 20.37, +1.84 % | 20.01, +0.05 % |
| Q | 10.47 | 9.32 | 10.58 | 10.69 | 9.35 |
| gain (dB) | -0.47 | -0.28 | -0.81 | -0.85 | -0.33 |
| noise (nV/rtHz) | 128.0 | 119.9 | 111.3 | 128.1 | 138.1 |
| IM3 (dBc) | -45.2 | -53.3 | -41.7 | -43.8 | -58.8 |
| lock offset shares: lag / compression / clock / half / rest (%) | 0.37 / 0.65 / -0.72 / 0.74 / -0.37 | 0.35 / 0.35 / -0.78 / 0.34 / -0.41 | 0.34 / 0.84 / -0.66 / 0.79 / -0.36 | 0.27 / 0.61 / -0.52 / 0.94 / +0.54 | 0.29 / 0.26 / -0.76 / 0.33 / -0.07 |
| clock delay from the tone's crossing (ns) | 1.21 | 1.15 | 1.11 | 0.89 | 1.12 |
| smallest sample, coarse / first current trial (mV) | -2.45 / 12.13 | -6.42 / -22.33 | -1.71 / 9.47 | -0.96 / 7.91 | 0.86 / -23.19 |
| core bench: setting nearest 20 MHz by .ac, Q | 0, 36, 9.69 | 1, 38, 9.32 | 0, 31, 9.99 | 0, 12, 10.70 | 0, 38, 9.35 |

The wiring adds about 0.5 pF to each BP and LP node (about 5 % of C1 and C2),
so every corner locks higher in code than on the schematic and tt and ss_cold
move to the coarse vote's boundary, where the calibration (which sees the lag
and compression) takes range H and the core bench's .ac takes range L; both
ranges hold 20 MHz there. That reading was wrong: the vote read a core still
starting (design review E1); with the start-up fixed, tt and ss_cold read
24 and 26 mV at the vote and take range L (section E1 below). Power at tt was
1.52 mW in range H and 2.31 to 2.33 mW for the mismatch seeds that took range L. fc with mismatch at tt:
19.95 to 20.27 MHz (8 seeds). The sign-off notes that some operating points of
the cmfb, ring and core benches converged only by ngspice's transient
fallback; their figures are as printed.

## Run times

All on 2026-12-24, on this machine's 8 cores; times inside .ci/run and of run
S are from the run folders' file times.

| run | time |
|---|---|
| cal bench on the extracted core, tt, one thread, machine otherwise idle (`signoff sim signoff/lawtune.toml cal --corner tt --samples 0 -j 1`, with the 7 s extraction), trtol 1 as XSPICE sets it | 6 min 26 s |
| of which the calibration transient / the large-tone transient / the two-tone transient | 4 min 25 s / 28 s / 64 s |
| the same command with `set xtrtol=7` in the cal deck, same idle machine | 4 min 22 s |
| of which the calibration transient / the large-tone transient / the two-tone transient | 2 min 44 s / 20 s / 43 s |
| cal bench on the schematic, tt, run S (the eight cores busy) | 1 min 29 s |
| core bench (128 .ac on the extracted core), one corner, inside .ci/run of 5ebce7b | 3 min 1 s to 7 min 38 s |
| cal bench on the extracted core, tt, inside .ci/run of 5ebce7b with the eight cores busy | 4 min 54 s |
| model bench on the extracted core, one corner other than tt (block runs and 1000 seeds), inside .ci/run of 5ebce7b | 1 min 28 s to 3 min 10 s |
| model bench at tt, with its own transistor calibration, inside .ci/run of 5ebce7b | 6 min 27 s |
| .ci/run on a clean clone of 5ebce7b / 0264b27 / 63ec236 with an empty HOME (pytest, both sign-offs with their faults; the same results table each time) | 28 min 51 s / 29 min 56 s / 30 min 25 s |
| .ci/run on a clean clone of 50fadfd with an empty HOME (the start-up bench added, rst_n at 2.1 us; the two sign-offs one after the other; the model bench's transistor calibration in full after its block runs), 2026-12-24 | 42 min 40 s |
| .ci/run on a clean clone of 1e227d8 with an empty HOME (the two sign-offs side by side; the model bench's transistor calibration only the lock, beside its block runs), 2026-12-25 | 28 min 46 s |
| of which the lawtune sign-off's rows / its four faults / the core's sign-off beside them | 19 min 56 s / 8 min 21 s / about 8 min |
| cal bench on the extracted core, tt, inside .ci/run of 50fadfd with eight cal runs at once (search transient / the rest, from the run folder's file times) | 8 min 11 s (4 min 49 s / 3 min 22 s) |
| the same inside .ci/run of 1e227d8, the core's sign-off running beside it | 10 min 39 s (7 min 8 s / 3 min 31 s) |
| model bench at tt inside .ci/run of 1e227d8 | 4 min 26 s |
| .ci/run on a clean clone of 663d545 with an empty HOME (the temperature-tracking bias, the drift bench and its fault), 2026-12-25 | 46 min 44 s, red: the core bench picked a top code at ff_hot where the core had lost its common mode, and the DAC fault's model run stopped there |
| of which the lawtune sign-off's rows / its five faults | 26 min 22 s / 19 min 50 s |
| .ci/run on a clean clone of a030614 (mismatch samples of the cal bench run the calibration alone, the core bench searches instead of sweeping, the model grid leaves out lost settings) | 31 min 15 s, red: the model's grid at ss_cold (codes 31 and 39) gave a negative input-noise factor; its rows / faults 17 min 37 s / 12 min 58 s |
| .ci/run on a clean clone of 599530d (the model grid back on codes 0, 8, ..., 56, 63 for a straight DAC; the model's port runs alter their sources in place; the core bench still searching) | 26 min 15 s, rc 0; rows / faults 13 min 11 s / 12 min 35 s |
| .ci/run on a clean clone of cf49dd2 (the core bench back on its 128-setting sweep; the cal samples check done; the model's straight ends stopped at the least lost current) | 29 min 25 s, red: under the planted DAC fault the model refused its found setting at ss_hot, at the new ceiling; the ceiling was taken back (the model and its bench as in 599530d, with two comments and one error message); lawtune's rows and the core's sign-off (OPEN, core_q at ff_hot 1.23 pending) otherwise as listed; rows / faults 18 min 14 s / 10 min 39 s |

With trtol 1 (XSPICE's setting for circuits with A devices) the cal bench
missed the 6-minute aim for one run on one thread (6 min 26 s); with SPICE's
default trtol of 7 kept for the analog parts (`set xtrtol=7` in the cal deck)
the same command took 4 min 22 s, with the same found setting and rows
(notes/cal-run-time.md).

## E1, E2, E3 and E7

Runs, all 2026-12-24 on the extracted core (DAC, comparator and bias as
schematics), on the tree of this note unless said otherwise:

- C: `signoff sim signoff/lawtune.toml cal --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 5`
- M: `signoff sim signoff/lawtune.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 5`
- U: `signoff sim signoff/lawtune.toml startup --corner tt` and `--corner ss_hot,ss_cold,ff_cold,ff_hot -j 4`,
  made with two delay gates in the clock path and the first boost switch
  (notes/startup-boost-switch.md), before the changes below.
- X2: the sign-off run of .ci/run on a clean clone of 1e227d8 with an empty
  HOME (2026-12-25, 28 min 46 s, SIGNOFF PASS for lawtune), on the design as
  it now stands. C and M were made on the same circuits; the cal bench's vote
  figures below are from X2, which reads BP where the comparator samples.

### Start-up (E2)

The DAC gives GmIn four times its reference current while rst_n is low
(XMOB, XSB). Without it GmIn's load-gate node (13 pF of L = 6 um PMOS gates on
a 4.5 uA reference) slews at about 0.5 V/us and BP stays near ground until
1.6 us at tt; with it, in design runs of the whole IP (tone on, supplies in
100 ns, rst_n released at 2 us, outside the repository's benches and not
kept), BP's and LP's common modes were within 30 mV of vcm by 1.65 us at tt
and at ss_cold, where LP had been 313 mV high at 1.25 us. A
hold of Gm2's bias through the DAC was tried first and failed at the release
(notes/startup-gm2-hold.md).

Start-up rows at the coarse vote's first sample, rst_n released 2 us after the
supplies (run X2; run U, on the earlier clock path and switch, read within
0.1 mV and 0.05 % of these):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| BP's CM against vcm (mV) | +12.91 | +16.77 | -0.36 | +9.92 | +15.34 |
| LP's CM against vcm (mV) | +8.94 | +12.00 | -4.70 | +6.43 | +11.46 |
| BP's tone against its settled amplitude (%) | 0.024 | 0.045 | 0.034 | 0.049 | 0.047 |

The CM figures had stopped moving by the sample (at tt BP's CM read +13.3 mV
0.25 us before the vote's first sample and +12.7 mV 0.15 us after it, in a
design run with the release at 2 us, not kept), so they are the CMFBs' static
errors against vcm rather than start-up residue; the row holds them to 20 mV
against vcm as specified. The planted fault (the boost's driver of the time, an inverter, made a buffer)
read 25.2 % and 20.1 mV at tt (a design run on a patched copy).

### The coarse vote (E1)

BP where the comparator samples it, at the coarse vote's eight samples,
against the same setting (H, 20) held and settled in calibration mode with the
comparator clocked (run X2, mV):

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vote, first and eighth sample | 16.28, 16.28 | -9.42, -9.42 | 21.24, 21.24 | 6.00, 6.00 | 19.09, 19.09 |
| settled | 16.33 | -9.40 | 21.34 | 6.00 | 18.99 |
| range taken, range the settled reading gives | L, L | H, H | L, L | L, L | L, L |

(With the quarter-size slices, later, tt's lock moved to the vote's held code and seven of the eight tt
samples take range H: see E4 and B5 below. What follows is the design of that section.)
Every corner takes the range its settled reading gives. tt no longer sits at
the coarse vote's boundary: 16 mV is more than five times the 3-sigma offset
that the model draws for the comparator and Gm1 together (1.0 mV sigma).
ss_cold also moved to range L. The eight tt seeds of fc_cal_mismatch (run X2)
all take range L, their settled readings 2.8 to 20.9 mV and their eight vote
samples within 1 mV of the settled reading each (seed 8: 12.8 against
11.9 mV), at 2.30 to 2.37 mW and 19.74 to 20.00 MHz.

Power at tt in each range: 2.33 mW in range L at code 36 (run X2); 1.52 mW in
range H at code 18 and 1.57 mW at code 19 (fc there was not simulated in this run), from a
design run of the fixture (benches/analog_fixture.inc: bias, DAC, core and
comparator idle) at tt on the cal run's netlist, the setting held, vdd's
current averaged over 1.5 to 2 us of a transient (2026-12-25, not kept); the
same deck at (L, 36) gives 2.327 mW, as the cal bench's 2.3273.

### The comparator's share and the lock offset (E3)

The comparator has a preamplifier in front of its StrongARM
(notes/comp-preamp.md), so BP's load is nearly the same clocked and idle
(the load share is -0.06 to +0.04 %). It samples BP 1.4 to 2.1 ns before its
clock's edge (the preamplifier's lag less the latch's own 0.55 ns; measured on
the comparator alone by cal.aperture, notes/lock-offset-comparator-sampling.md),
so eight delay gates now make its clock 2.4 to 3.4 ns late. Shares of the lock
offset in % of 20 MHz, with their signs (run C; run X2 printed the same figures):

| share | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| setting found | 0, 36 | 1, 39 | 0, 31 | 0, 13 | 0, 38 |
| fc (MHz) | 19.833 | 19.944 | 19.873 | 20.142 | 19.789 |
| input path's lag | +0.25 | +0.35 | +0.24 | +0.27 | +0.28 |
| compression | +0.27 | +0.33 | +0.40 | +0.66 | +0.22 |
| comparator (load and sampling time) | +1.11 | +1.35 | +1.18 | +0.84 | +1.03 |
| clock delay | -2.14 | -2.13 | -1.87 | -1.38 | -2.26 |
| half cell | +0.38 | +0.33 | +0.47 | +0.93 | +0.33 |
| systematic sum | -0.13 | +0.23 | +0.42 | **+1.31** | -0.40 |
| rest: where 20 MHz fell in the step | -0.71 | -0.51 | -1.06 | -0.61 | -0.65 |
| step at the found code | 0.82 | 0.83 | 1.23 | 1.83 | 0.75 |
| comparator's sampling time (ns) | -1.73 | -2.08 | -1.88 | -1.38 | -1.63 |
| clock delay at the comparator (ns) | 3.32 | 3.17 | 2.99 | 2.36 | 3.39 |

The systematic shares sum within +-0.5 % at four corners. ff_cold misses at
+1.31 %: its half cell is 0.46 of a 1.83 % step and its compression 0.66 %;
a delay that centred it would, by the clock share's slope at each corner, put ff_hot near -1.1 %. It stands in
signoff/pending (lock-offset-shares). Every rest lies within one step, so the
shares account for the lock. Moving from two to eight delay gates moved fc by
0 (ff_cold, the same code) to -2.1 % (two-gate runs of the same bench, not kept: tt 20.159 MHz at
(L, 38), ss_hot 20.249, ss_cold 20.117, ff_cold 20.142, ff_hot 20.204).

### The model (E3, E7)

The model carries the comparator's share (its load on BP while clocked and its
sampling time, from the model bench's block runs) and draws Gm1's and Gm2's
input offsets beside the comparator's (notes/model.md). Its nominal setting
against the cal bench's (runs M and C):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model | 0, 37 | 1, 40 | 0, 32 | 0, 13 | 0, 39 |
| cal bench | 0, 36 | 1, 39 | 0, 31 | 0, 13 | 0, 38 |
| model's worst calibrated error over its seeds (%) | 0.94 | 1.29 | 1.55 | 1.58 | 1.05 |

Each is within one step of the cal bench's, in the same range; at four corners
the model sits one code higher, so the design review's test of equal codes at
tt stays in signoff/pending (review-r7-codes), now at one code in one range
(fc_agree_pct 0.83 at tt). The offset sigma the model draws is 1.00 mV: the
comparator's 0.87 (its Monte Carlo runs give 0.86 to 0.94 mV,
notes/comp-preamp.md) and Gm1's 0.50 through to BP whole; Gm2's reaches BP's
DC at 0.008 to 0.012 of itself.

## E9, the drift after calibration (and E4's starting point)

Runs on the extracted core (DAC, comparator and bias as schematics), on the
circuits of this note, 2026-12-25:

- Z: the sign-off run of .ci/run on a clean clone of 599530d with an empty
  HOME (the circuit as it stands; the same circuits as a030614, whose run
  gave the same cal, drift and start-up figures).
- D: `signoff sim signoff/lawtune.toml drift --corner ...` during the design
  (notes/bias-drift.md).
- O3: `signoff sim signoff/lawtune.toml optable --schematic --corner C --at
  slice=S --at code=N` at the settings the calibration found with an earlier
  sizing of the bias (the found codes moved by at most 2 since).

The bias is a constant-gm beta multiplier trimmed per coarse range
(ip/lawtune_bias.spice, notes/bias-drift.md, notes/bias-range-slope.md,
notes/bias-startup.md). At the setting found at -40, 27 or 85 C and held over
-40 to 85 C, the worst change of fc (run Z, drift bench):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| setting found at 27 C | 0, 35 | 1, 30 | 1, 30 | 0, 14 | 0, 15 |
| drift, calibrated at -40 / 27 / 85 C (%) | 1.85 / 3.03 / 3.82 | 1.66 / 2.04 / 1.91 | 1.66 / 2.04 / 1.91 | 3.77 / 4.07 / 2.33 | 3.57 / 3.88 / 2.09 |
| a 0.1 V supply step (%) | -0.74, +0.58 | +0.62 | +0.63 | -0.65 | +0.81 |

The drift row (at most 2 %) is not met at any corner; with the bench's fixed
reference the same measure was about 25 to 31 % (design-review E9: +15.8 and
-9.9 % at (H, 18) at tt). It stands in signoff/pending with its three
attempts; the shapes left and what a fix needs are in notes/bias-drift.md.
The supply-step row (at most 1 %) is met at every corner; its planted fault
(tests/faults/bias_supply_resistor_to_vss.patch) read 1.24 % at tt in a
design run on a patched copy.

With the new reference the whole calibration still lands within 19.80 to
20.14 MHz (run Z: tt 0, 34 at 19.87 MHz; ss_hot 1, 31 at 19.89; ss_cold 1, 32
at 20.14; ff_cold 0, 16 at 19.96; ff_hot 0, 15 at 19.87; the 8 mismatch
samples at tt 19.80 to 19.99), in 9.376 us, codes 15 to 34. The cold corners
now read in range H (ss_cold) and range L at a lower code (ff_cold), because
the reference is lower at -40 C. At both temperature ends (run Z):

| | ss_hot | ff_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| noise (nV/rtHz) | 119.8 | 138.2 | 110.8 | 129.7 |
| IM3 (dBc) | -53.8 | -59.3 | **-42.2** | **-46.5** |
| power on vdd (mW) | 2.32 | 2.38 | 1.33 | 1.38 |
| least margin of the tails, loads and CMFB loads above saturation (mV, O3) | 154 | 144 | 217 | 350 |

The cold corners' IM3, -42.2 dBc at ss_cold (range H, code 32) and -46.5 dBc
at ff_cold (range L, code 16), is the starting point of the IM3 work (E4).
Power at tt is 2.36 mW (range L, code 34). The bias block draws 45 uA of its
own from vdd at tt, 27 C (the multiplier's two branches, its output copy of
which 15.7 uA is the DAC's reference, the supply copy's resistor, the vcm
string and the start-up pull-up), besides the bench's 10 uA.

The fast hot corner's top codes: the reference is highest at ff_hot, and the
core loses its common modes above about code 40 of range L and code 48 of
range H there (notes/top-codes-ff-hot.md, signoff/pending). No search reaches
them. The core bench's row, Q at the code nearest 20 MHz in the range the
vote picks, reads such a code at ff_hot ((L, 60), 20.06 MHz, Q 1.23) and
misses there (signoff/pending); the model bench leaves them out of its grid.

## B3, the start-up rows re-based

The rows now compare the core at the coarse vote's eight sampling edges (the
comparator clock's rising edges in the start-up run, cycles 78 to 85 of the
tone) with the vote's setting held and settled (cal's held vote), each edge
against the held run at the same phase of the tone: BP's and LP's common modes
(mean over the period ending at the edge) and BP itself. Each start-up edge is
moved by whole periods into the held run's last period (to about 1.453 us of
its 1.5 us), and the held run is read there, not at its own clock edges: in
both records the clock's edges move by up to 0.3 ns from period to period (the
time step, as in the open row cal-clock-timestep), and the held run's BP at tt
(U2) reads 0.22 mV apart at 3.32 and 3.62 ns after the tone's zero crossing,
about sixty times the start-up residue there. The shift between the two runs'
edges is printed (edge_shift_ns) and read 0 at every run below.

Runs, 2026-12-25:

- U2: `signoff sim signoff/lawtune.toml startup --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2` on 9807218, the core
  extracted (DAC, comparator and bias as schematics).
- UX: the four RC crossings on the schematic, on fb97f27 (same circuits and
  bench as 9807218), through build/crossings/ (notes/crossings.md).
- UF: `signoff sim signoff/lawtune.toml startup --corner tt --samples 0` on a
  copy of fb97f27 with tests/faults/startup_boost_polarity.patch applied, the
  copy's own configuration, the core extracted.

| corner | cm_mv (at most 20) | amp_pct (at most 5) | reference_pct (at most 1) | held BP's CM against vcm (mV) |
|---|---|---|---|---|
| tt (U2) | 0.208 | 0.014 | 0.0020 | +12.37 |
| ss_hot (U2) | 0.359 | 0.015 | 0.0014 | +16.27 |
| ss_cold (U2) | 0.730 | 0.062 | 0.0030 | +0.18 |
| ff_cold (U2) | 0.147 | 0.045 | 0.0020 | +9.84 |
| ff_hot (U2) | 0.062 | 0.009 | 0.0000 | +15.89 |
| ss_lowrc_hot (UX) | 0.052 | 0.024 | 0.0007 | +19.09 |
| ss_lowrc_cold (UX) | 0.089 | 0.036 | 0.0018 | -6.42 |
| ff_highrc_cold (UX) | 2.324 | 0.100 | 0.0035 | +15.60 |
| ff_highrc_hot (UX) | 0.470 | 0.047 | 0.0000 | +19.45 |

Every row is met at the five corners and the four crossings. The CMFBs'
static error against vcm (last column), which the old startup_cm read, is now
printed from the held run and left out of the row. The worst common-mode
residue is BP's at the first edge everywhere (-2.32 mV at ff_highrc_cold,
where the reference is lowest, 7.9 uA).

The planted fault (UF) reads amp_pct 46.70 % at tt: BP is 11.54 mV above the
held run's at all eight edges (held amplitude 24.71 mV). Its common mode reads
8.11 mV, within startup_cm, and its reference 0.002 %, so the fault is caught
by startup_amp, as signoff/lawtune.toml lists it.

## E5, E8 and B4

Runs, all 2026-12-25:

- K: `signoff sim signoff/lawtune_core.toml core --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2` on 9807218, after
  `make layout`: the core alone, extracted (the run's netlist is Magic's
  extraction of build/gds/lawtune_core.gds), its tails fed the DAC's currents
  by ideal sources at the LSB that the bias's design equation gives at the
  corner, vcm 2/3 of vdd from a source, 0.5 pF and the comparator's input (a
  kit MIM capacitor) a side on BP.
- KS: `signoff run signoff/lawtune_core.toml -j 2` on fb97f27 (K's circuits
  and bench; core_q's pending row removed).
- V: `signoff sim signoff/lawtune.toml cmfb ring --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2` on f24aaa8 (node sets in
  both decks), the core extracted (DAC, comparator and bias as schematics);
  VS: the same with `--corner ss_cold --schematic`; V0: the cmfb bench as on
  9807218 (no node sets), five corners, the core extracted.

E5 and B4: the core bench holds lawtune_core alone and finds its setting by
the calibration's rule on .ac (the coarse vote at (H, 20), the six code bits
MSB first with the half cell off, then the half cell on and calibration mode
off), as the drift bench does; Q is read there (K):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| setting found | 0, 34 | 1, 31 | 1, 30 | 0, 16 | 0, 15 |
| fc (MHz) | 19.975 | 20.003 | 20.055 | 20.139 | 20.085 |
| q (8 to 12) | 9.790 | 9.386 | 10.702 | 10.837 | 9.401 |
| gain (dB) | -0.338 | -0.224 | -0.727 | -0.802 | -0.298 |
| DAC reference, range L / H (uA) | 15.84 / 16.98 | 16.63 / 17.75 | 8.57 / 10.20 | 13.49 / 14.74 | 28.13 / 28.48 |

The settings lie within two codes of the cal bench's full calibration on the
whole circuit (run Z above, on the circuits of 599530d: 0, 34; 1, 31; 1, 32;
0, 16; 0, 15). KS ends `SIGNOFF PASS
lawtune_core: 6 passed; not applicable: lef, rebuilt, goals` (drc, lvs, pex,
lock, spec with core_q on the extracted core, and the planted LVS fault).

E8: with node sets on the CM nodes (BP and LP at vcm, the tail diodes at
0.65 V, the pairs' sources 0.8 V below vcm), no run log of the cmfb, ring or
core bench holds a gmin-stepping, source-stepping or transient-operating-point
note at any corner (K, V, VS; the core bench counts gmin-stepped points and
refuses fallbacks itself, op_gmin_stepped 0 at every corner). Without them
(V0) the cmfb bench needed gmin stepping at every corner and source stepping
at ss_cold, and the ring deck fell through to the transient operating point
once at ss_cold (notes/op-transient-fallback.md). The boost stays off in
these decks (boost_n at vdd, as after the reset's release). At ff_hot the
node sets lead, at code 63 of both ranges, to an equilibrium near vcm that a
common-mode step leaves for the lost state (CM impedance -1346 ohm at DC at
(H, 63)); cmfb_pm cannot be read at ff_hot in V (nor in V0, where LP's loop in
the lost state read first order), and the lawtune sign-off's cmfb_pm row
fails there (notes/cm-top-codes-unstable.md). Phase margins elsewhere
(V): 72.8 to 80.0 deg (tt), 74.5 to 89.5 (ss_hot), 76.5 to 81.7 (ss_cold),
70.5 to 73.7 (ff_cold), 71.6 for BP's loop at ff_hot's lowest setting (the
bench's script stopped at the next reading); VS 76.1 to 80.7.
Ring Q (V): 3.61 to 12.0, the two lowest at ff_hot's code 63 of ranges L and
H (3.61, 5.45); VS 10.12 to 11.18.

## E4 and B5, IM3 and the loop pairs' cell; E6, the diffusion ends

Runs, all 2026-12-25 (the IM3 design runs I0, I1, R0, R1, P0, P1, O1 and the
candidates are listed in notes/im3-ranking.md):

- Y: the sign-off run of `.ci/run` on a clean clone of d72b7df (the quarter
  slices, Gm1's and Gm2's tails three times as wide, the fixed loads at
  L = 4): cal, im3, cmfb, ring, startup, drift and the core bench on the
  extracted core (DAC, comparator and bias as schematics).
- C1: `signoff sim signoff/lawtune.toml cal --corner C --samples 0` on the
  extracted core of 78e7d65 (the quarter slices with the first tails and
  loads), and the crossings through build/crossings/lawtune.toml
  (notes/crossings.md).
- L1: `make layout`, `signoff run signoff/lawtune_core.toml --only drc,lvs`
  and `python3 -m pytest -q tests/test_layout.py` on the drawing of d72b7df.

E4 and B5. The ranking (R0, R1) puts Gm2's loop pair first, Gm1's second and
GmIn's signal pair third, all in phase; the damping pair does not count. The
loop pairs' overdrive at the coldest locks sets IM3, and range H ran them at
2/3 of range L's density, so the cold corners that take range H read worst.
The slices went from half to a quarter of their pairs (range H at 4/5 of
range L's density), the damping slice to 0.29 of its pair so that Q holds as
the code rises; range L is unchanged. Found settings and IM3 (Y):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| setting found | 1, 20 | 1, 44 | 1, 40 | 0, 16 | 0, 14 |
| IM3 at it, dBc | -48.66 | -56.81 | **-44.02** | **-45.13** | -59.15 |
| Q | 10.85 | 9.39 | 10.99 | 11.10 | 9.62 |
| range L's lock: code, IM3 dBc (im3 bench) | 34, -56.29 | 63 (outside 8 to 56) | 63 (outside) | 16, -45.17 | 15, -58.58 |
| range H's lock: code, IM3 dBc (im3 bench) | 21, -47.20 | 45, -56.49 | 40, -44.06 | **9, -39.74** | 7 (outside) |

With the half-size slices ss_cold read -42.16 dBc at (1, 32) (run Z); with
the quarter slices and the first tails and loads (C1) -44.6 at (1, 40), and
ff_cold -46.3 at (0, 16), whose Q was 10.86 there against 11.10 in Y: the
wider tails and the shorter loads, which hold the common mode at ff_hot's
top codes (below), raised Q a little, and IM3 with it. At the crossings (C1)
ff_highrc_cold reads -43.2 dBc at (H, 48) (-41.1 before), the others -47.1 to
-60.8. The specification's -40 dBc holds at every found setting with at
least 4.0 dB; ff_cold's range-H lock, which a part of that process does not
take, reads -39.74 dBc. The project's -46 dBc rows miss at ss_cold and
ff_cold (im3_found) and at ss_cold and ff_cold's two locks (im3_ranges), and
stand in signoff/pending with the attempts of notes/im3-ranking.md. Tails
and loads stay at least 90 and 182 mV above saturation at the densest
settings the calibration found with the first tails (O1); the tails are now
wider. Power at tt is 1.83 mW (tt takes range H); the worst noise is 143.6
nV/rtHz at ff_hot (range L; 138.3 with L = 6 loads).

The common mode at ff_hot's highest settings (found while re-running E8's
benches): the equilibrium near vcm at (H, 63) was a latch through tails in
triode (notes/cm-top-codes-unstable.md). Gm1's and Gm2's tails three times as
wide and the fixed loads at L = 4 hold it: the cmfb bench reads 86.9 and
87.7 deg there in Y (70.8 to 89.0 deg at every corner and setting), from an
equilibrium with LP 130 mV above vcm; (L, 63) at ff_hot still does not hold
its common mode (ring Q 2.81), and no search reaches it. The cmfb and ring
posts refuse an operating point that only ngspice's transient fallback found
(E8) and print how many gmin or source stepping found (op_stepped: 2 at
ff_hot in cmfb and ring, 1 at ss_hot in ring, none elsewhere, read on Y's run
folders).

E6. Every matched group (20, listed in layout/lawtune_core.py's MATCHED:
each input pair and its slice, the damping and signal pairs with their
slices, the loads, the CMFB loads, quads and diodes, the tail mirrors) has a
dummy finger at both ends inside its own diffusion, so that no device of a
group has a finger at a diffusion end; the floorplan check refuses a group
with unequal diffusion-end fingers, a dummy inside a group and a dummy-only
island, and the layout tests plant each (tests/test_layout.py, 20 passed in
L1). A dummy is shorted to the net of the column it continues, because the
sign-off's netgen drops only a device with every terminal on one net; the
rail-tied version that LVS refused is in notes/layout-dummy-fingers.md. With
the quarter slices each input pair and its slice take two diffusions (the
slice's fingers are half as wide), each ending on its own source node. L1:
DRC clean in the kit's KLayout deck and in Magic, LVS matched by netgen,
350.0 x 217.0 um (75662 um2 by signoff's figure in Y). The planted LVS fault
(the slice's drain column crossed) was caught in Y's fault check of
signoff/lawtune_core.toml (SIGNOFF PASS).
