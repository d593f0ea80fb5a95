# Input-referred noise at 85 C

The earlier core gave 145.6 nV/rtHz at tt but 171.9 at ff_hot and 171.8 at
ss_hot (cal bench, schematic), against the specification's 160.

Cause: with calibration gm is pinned to w0 C, so noise goes as
Q sqrt(kT (1 + a) / (w0 C)), and at 85 C kT is 19 % higher. The fixed PMOS
loads at gm/ID 8 added about 1.3 times the pairs' noise (a).

Fix: C1 and C2 from 4 to 5 MIM units a node (gm follows C), the fixed loads at
L = 6 um and lower gm/ID, and a DAC scaled so that the hot corners lock with
more current. Cal bench on the schematic (`signoff sim signoff/lawtune.toml cal
--corner C --samples 0 --schematic`): 145.8 nV/rtHz at ff_hot, 124.1 at
ss_hot, 129.2 at tt.

Ranking at ff_hot, range L, code 31 (the found setting), from a .noise of the
analog blocks at 20 MHz (design deck build/explore/nz.sp, schematic; the
sum of the listed devices is 99.9 % of the output noise):

| contributors | share of the output noise power |
|---|---|
| Gm1 input pair (XM1P, XM1N) | 33.3 % |
| Gm2 input pair (XM2P, XM2N) | 30.5 % |
| Gm1 fixed loads (XMF1P, XMF1N) | 10.7 % |
| Gm2 fixed loads (XMF2P, XMF2N) | 10.1 % |
| damping pair (XMBP, XMBN) | 4.2 % |
| Gm1 and Gm2 CMFB loads (XMC1*, XMC2*) | 4.3 % |
| GmIn signal pairs (XMG1*, XMG2*) | 3.5 % |
| GmIn fixed loads (XMFIP, XMFIN) | 2.8 % |
| the rest (switches, CMFB sense, source resistors) | under 0.5 % |

The loop pairs dominate; the loads now add about a third of the pairs' noise
(a of about 0.33) against 1.3 before.
