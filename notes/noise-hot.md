# Input-referred noise at 85 C

The earlier core gave 145.6 nV/rtHz at tt but 171.9 at ff_hot and 171.8 at
ss_hot (cal bench, schematic, runs of that earlier design, not repeated),
against the specification's 160.

Cause: with calibration gm is pinned to w0 C, so noise goes as
Q sqrt(kT (1 + a) / (w0 C)), and at 85 C kT is 19 % higher. The fixed PMOS
loads at gm/ID 8 added about 1.3 times the pairs' noise (a).

Fix: C1 and C2 from 4 to 5 MIM units a node (gm follows C), the fixed loads at
L = 6 um and lower gm/ID, and a DAC scaled so that the hot corners lock with
more current. Cal bench on the schematic, run S of notes/review.md
(`signoff sim signoff/lawtune.toml cal cmfb ring --schematic --samples 0`,
2026-12-24, the tree of this note): 145.57 nV/rtHz at ff_hot, 125.42 at
ss_hot, 129.06 at tt.

Ranking at ff_hot, range L, code 31 (the found setting of run S), from a
.noise of the analog blocks at 20 MHz on the schematic, the comparator's clock
held low: `python3 benches/noise_rank.py RUN_DIR build/noise_rank/ff_hot` on
the run folder of `signoff sim signoff/lawtune.toml optable --schematic
--corner ff_hot --at slice=0 --at code=31` (2026-12-24; 141.5 nV/rtHz at the
output, the shares of all devices sum to 100.00 %):

| contributors | share of the output noise power |
|---|---|
| Gm1 input pair (XM1P, XM1N) | 33.7 % |
| Gm2 input pair (XM2P, XM2N) | 30.4 % |
| Gm1 fixed loads (XMF1P, XMF1N) | 11.0 % |
| Gm2 fixed loads (XMF2P, XMF2N) | 10.0 % |
| damping pair (XMBP, XMBN) | 4.1 % |
| Gm1 and Gm2 CMFB loads (XMC1*, XMC2*) | 3.8 % |
| GmIn signal pairs (XMG1*, XMG2*) | 3.5 % |
| GmIn fixed loads (XMFIP, XMFIN) | 2.8 % |
| the rest (GmIn's CMFB loads, switches, CMFB sense, source resistors) | 0.7 % |

The loop pairs dominate; the loads now add about a third of the pairs' noise
(a of about 0.37, all fixed loads against the loop pairs) against 1.3 before.
