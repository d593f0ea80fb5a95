# The common-mode equilibrium at ff_hot's top codes is unstable

Failure: at ff_hot the cmfb bench cannot read a phase margin at its highest
setting (range H, code 63), with or without node sets. On the extracted core,
2026-12-25 (`signoff sim signoff/lawtune.toml cmfb ring --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2`, with the node sets of
notes/op-transient-fallback.md): BP's and LP's common modes sit at 1.153 and
1.176 V against vcm at 1.133 V, and the CM impedance v_cm / i_cm is -1346 ohm
(BP) and -1570 ohm (LP) at 10 kHz, a negative resistance across the nodes'
capacitance. A 10 uA, 10 ns common-mode current pulse into BP from that point
(one transient of the ring deck's run.sp at (H, 63), ngspice in a scratch
folder) takes BP to 1.532 V and LP to 0.861 V within 0.5 us, where they stay
(1.540 and 0.854 V at 2.9 us). That state is also an operating point, the one
ngspice finds without node sets (Gm2's source at 45 mV, its tail in triode);
there LP's CM response is first order and the bench's two-pole fit fails
(a2 = -7.3e-17) on the deck as committed in 9807218 as well. At (L, 63) the
equilibrium near vcm is unstable too (-1554 and -1436 ohm); operating-point
scans of the decks' settings at every corner (ngspice on the run folders'
decks with an .ac at 1 kHz) found a negative CM impedance nowhere else.

Cause: these settings lie in the region where the core loses its common
modes at ff_hot (notes/top-codes-ff-hot.md). At the equilibrium the tails of
Gm1 and Gm2 sit at 0.16 and 0.17 V, at the edge of triode; a likely path,
not separated by a run, is that a tail in triode lets its pair's input common
mode set the tail current, so BP's common mode moves LP's through Gm1 and
LP's moves BP's through Gm2, two inversions, a positive loop stronger than
the CMFBs.

What was done: the cmfb bench's phase-margin reading now refuses a CM
impedance whose real part is negative at the lowest frequency, with that
reason, in place of the fit's error (benches/lawtune_measure.py, tested).
The ring bench reads Q 3.61 at (L, 63) and 5.45 at (H, 63) there, from
equilibria a common-mode step leaves. No search reaches these codes at
ff_hot. The fix is the one open in top-codes-ff-hot: a DAC span (or a
reference) such that no setting the benches or a search can reach loses the
common mode at any corner.

Cause found (schematic core at a724b25, 2026-12-25; design runs on copies of
the run folders of `signoff sim signoff/lawtune.toml cmfb --schematic --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2`, ngspice .op, then .ac at
1 kHz with BP's and LP's common modes each held through 1 F, one at a time, and
the currents read per device from the .op's gm, gds and gmbs): the positive
loop is the pairs' common-mode transconductance through tails in triode, as
guessed above, and nothing else. At (H, 63), ff_hot, per volt of common mode
(both sides together):

| | BP's node | LP's node |
|---|---|---|
| own conductance (CMFB loads, fixed loads' gds, damping pair) | 600 uS | 521 uS |
| pulled by the other node's common mode (the pair of Gm2, Gm1) | 790 uS | 1306 uS |

so the loop BP -> Gm1 -> LP -> Gm2 -> BP has a DC gain of 790 x 1306 /
(600 x 521) = 3.3: a real pole in the right half plane, a latch, not a
ringing loop. The cross terms are the tails' output conductance: XMT1 sits at
Vds 0.160 V against Vdsat 0.162 V with gds 2.17 mS, s1 follows BP's common
mode by 0.6, and 0.6 x 2.17 mS is the 1.3 mS. At tt, (H, 63), the same terms
are 107 and 133 uS against 463 and 425 uS (0.07); at ss_hot 0.43 (tails 60 to
75 mV out of triode, gds 0.35 mS). The fixed loads' bias does not take part:
pb1, pb2 and the tail references do not move with either common mode (the
references hang from the DAC). A 10 uA, 50 ns common-mode pulse from the
equilibrium (one transient of the cmfb deck) ends in either of two states:
BP 1.537 / LP 0.860 V or BP 1.052 / LP 1.370 V.

Why the tails cannot be kept out of triode at vcm there: the loop pairs carry
about 10 uA/um at ff_hot's top codes and need Vgs 0.99 V (range H; 1.09 V in
range L, no slice), so at vcm (1.133 V) their sources sit at 0.14 V (0.05 V),
below any tail Vdsat of a few times the present width (0.162 V now, 0.107 V at
three times). With the fixed loads at Vdsat 0.49 V the common-mode window in
which tails and loads are both saturated is 1.15 to 1.21 V at (H, 63), above
vcm. The CMFBs do not hold the common mode there: their return ratio (the
break of benches/cmfb_break.py) is 0.64 at 10 kHz at tt's (H, 63) and 1 to 3
at the other settings; at ff_hot's top codes the sense pairs and diodes are
themselves at the edge of triode (diodes' Vsg 1.17 to 1.19 V).

Trials (each `python3 benches/cell_candidate.py NAME RULES`, then cmfb at the
five corners on the schematic and the operating point and held-common-mode
.ac above at ff_hot's (H, 63) and (L, 63)): the tail mirror groups (XMD, XMT,
XMB, XMS of Gm1 and Gm2) at two, three and four times their width, the fixed
loads with their diodes (XMPB, XMF) at 1, 1.5, 1.75, 2 and 2.5 times, the CMFB
loads and diodes (XMC1P/N, XMC2P/N, XMD1C/X, XMD2C/X) at 1, 1.5 and 2 times, the sense quads at
1.5, 2 and 4 times, tails at L = 0.5 and fixed loads at L = 4 and 4.5. Three
lessons:
- Tails alone (three or four times) give a cmfb reading of 86 to 87 deg at
  ff_hot, but from the latched state (BP 1.418, LP 0.977 V, Gm2's tail 43 mV
  into triode): the bench reads the phase margin of whatever operating point
  it finds and does not compare the common modes with vcm.
- The tails need the fixed loads widened with them (the loads' Vdsat from
  0.49 to 0.36 V, and pb1 from 0.18 to 0.34 V, which takes XMB1 out of
  triode); then the equilibrium sits 50 to 110 mV above vcm with both tails 70
  to 110 mV out of triode and the loop gain 0.6 to 0.8.
- A stronger CMFB (diodes and loads two times, sense quads two to four times)
  brings that gain to 0.36 to 0.55, but lowers the phase margin at the other
  corners (ff_cold 49.5 to 60 deg) and the fit at ff_hot's (H, 63) then fails
  (error above 10 %): the slow pole of the cross-coupled pair lies within the
  fit's band.

Best candidate (not in ip/ yet): the tail mirror groups of Gm1 and Gm2 at three
times their width (XMD1 162, XMT1 1620, XMB1 162, XMS1A/B 54; XMD2 121.5, XMT2
1215, XMB2 121.5, XMS2A/B 40.5 um) and the fixed loads with their diodes at two
times (XMPB1 174.72, XMF1P/N 786.24, XMPB2 131.04, XMF2P/N 589.68 um), finger
counts and lengths as they are. On the schematic (cmfb and ring at the five
corners, cal at tt, 2026-12-25, on a copy of ip/ at a724b25):

| corner | cmfb pm, (L, 0) bp / lp | (H, 63) bp / lp | ring q, five settings |
|---|---|---|---|
| tt | 71.5 / 72.8 | 73.6 / 78.0 | 9.36 to 11.10 |
| ss_hot | 73.7 / 75.3 | 80.7 / 85.5 | 8.38 to 10.36 |
| ss_cold | 76.0 / 77.0 | 77.1 / 80.4 | 9.93 to 10.99 |
| ff_cold | 69.5 / 70.3 | 68.2 / 71.4 | 10.40 to 12.30 |
| ff_hot | 69.5 / 71.2 | 86.3 / 86.6 | 3.05 (L, 63), 7.25 (H, 63), 9.51 to 11.08 |

(as committed: ss_hot's (H, 63) fit fails, a2 = -5.4e-17, its response being
first order with the loop gain at 0.43; ff_hot's (H, 63) refused, z = -1448
ohm; ring 2.25 and 2.38 at ff_hot's top codes.) At ff_hot's (H, 63) the
equilibrium is BP 1.192, LP 1.244 V (58 and 111 mV above vcm), tails 74 and
108 mV out of triode, loop gain 0.74, and 50 uA, 50 ns pulses of either sign
into either node come back to it. What stays open: the CMFBs' return ratio
there is 0.26 to 0.40 at 10 kHz, so the 86 deg is the fit of a node held by
its devices' conductances, with the cross-coupled pole inside the band, and
the margin to the latch is that 0.74 against 1; at (L, 63) the common modes
sit 80 and 231 mV above vcm (loop gain 0.55) and a 50 uA, 50 ns pulse out
of LP ends in a second state (BP 1.443, LP 1.130 V). Cost at tt
(cal, schematic): the lock moves from code 28 to 29 (fc uncalibrated 26.27 to
25.99 MHz, the loads' drain capacitance), Q 10.012 to 9.857, gain -0.322 to
-0.41 dB, noise 129.8 to 133.6 nV/rtHz, power 2.084 to 2.137 mW, IM3 -55.3 to
-55.9 dBc. With the fixed loads at 1.75 times the figures are alike (loop gain
0.82 at ff_hot's (H, 63); at tt Q 9.894, noise 132.6 nV/rtHz, power 2.136 mW).
The lasting fix is still the current at those codes (top-codes-ff-hot).

Fix taken (ip/lawtune_core.spice, 2026-12-25): Gm1's and Gm2's tail mirror
groups at three times their width (18 and 13.5 um fingers as before, 90
fingers a tail, in a row of their own in the drawn core), and the fixed loads
with their diodes at L = 4 instead of 6 at the same widths, a lower VDSsat
without the area of wider loads. Two drawn versions were refused on the way:
27 um tail fingers (Magic's LU.2: n-diffusion 15 um or more from a p-tap) and
loads 1.75 times as wide at L = 6 in fingers narrow enough for LU.3 (the
loads rows 416 and 457 um long, 0.105 mm2); loads at L = 4.5 left ff_hot's
(H, 63) fit failing (error above 10 %) and ring Q 2.55 there. With L = 4, on
the extracted core with the quarter slices (`signoff sim signoff/lawtune.toml
cmfb ring --corner ff_hot,ss_hot --samples 0`, 2026-12-25, the tree before
its commit): cmfb 86.9 (BP) and 87.7 deg (LP) at ff_hot's (H, 63), 71.4 and
72.9 at (L, 0); ss_hot 74.0 to 89.0; ring Q at ff_hot 5.09 at (H, 63) and
2.81 at (L, 63). The operating point at (H, 63) (an .op of the bench's deck)
has BP at 1.190 V and LP at 1.263 V against vcm at 1.133 V, s1 at 0.147 V
with XMT1's VDSsat at 0.107 V. At (L, 63) the common mode is still not held
near vcm (ring Q 2.8), which the cmfb bench does not read; that setting and
the common mode's distance from vcm at the top codes stay with the DAC span
(top-codes-ff-hot, cmfb-latched-state in signoff/pending).

Tails at two times instead of three (with the loads at L = 4), for a shorter
CI (the three-times tails extract as 90-finger devices; signoff/pending,
ci-time): `python3 benches/cell_candidate.py T2 'XMT[12]=0.666667:60'
'XM[DB][12]=0.666667:6' 'XMS[12][AB]=0.666667:2'`, then cmfb and ring on the
schematic at ff_hot and ss_hot, 2026-12-25: ff_hot's (H, 63) is a latch again
(CM impedance -10.8 kohm at 10 kHz) and ss_hot's (H, 63) fit fails (a2 below
zero, a first-order response). Not taken.
