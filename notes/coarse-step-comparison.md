# Coarse step: capacitor step or slice

Current alone cannot tune across the corners: at lock gm = w0 C, so the lock
current spans about 3.9 : 1 between ss_hot and ff_cold (the design review's
figure for the core before the coarse step, not rerun here).
Three ways of adding one coarse bit were compared at ss_hot and ff_cold on the
schematic, with short design runs of a probe deck (.op margins, .ac fc and Q,
.noise at fc over both coarse settings and codes 0 to 63 in steps of 8) and a
two-tone transient at the setting nearest 20 MHz. The decks and variant
netlists were kept under build/ only (not committed); the figures below are
from those runs, on the core of that time (with its wire-estimate
capacitors), and were not repeated.

| option | what switches | ss_hot at lock | ff_cold at lock | tt |
|---|---|---|---|---|
| A: MIM step at the fast and cold end (2 units a node on C1 and C2, Cf stepped with them) | bottom plates to vss by 120 um NMOS switches; range H (step out) at ss_hot and tt | pair Vov about 450 mV, tails and loads within 20 mV of triode, gm/G on LP 50 to 60, Q 7.7 to 8.9 | Vov raised by the step, IM3 about -50 dBc | tt in range H; power 2.1 mW |
| B: MIM step taken out at ss_hot | the same switches, engaged at the hot end | reaches 20 MHz, but with less C the hot corner's gm is smaller and noise rises; margins within 30 mV | unchanged (-41 dBc) | contradicts keeping the hot corners' capacitance for noise |
| C: slice at the slow end (chosen) | a half-width slice on each input pair sharing its pair's tail, switched in its source | code 34 of range H, Vov about 290 mV, tails 128 mV and loads 296 mV above VDSsat, gm/G 112, Q 9.3 | range L, code 10, Vov about 150 mV, IM3 -43.8 dBc | range L code 32, 2.15 mW, noise 127 nV/rtHz |

Option A leaves ss_hot at the top of its overdrive with the tails at the edge
of saturation, and Q falls there because the loads run out of headroom; it
also carries four 120 um switches whose Ron costs Q (design review P4). Option
B takes capacitance away where the noise is worst. Option C adds no current,
no capacitance and no switch in the signal path: the slice shares its pair's
tail, so with the slice on every loop pair runs at 2/3 of the density and
gives about 1.22 times the gm; the damping and signal pairs of GmIn carry
larger slices (0.82 and 1.0 of their pairs) so that Q and gain hold between the
settings. Its cost is that ff_cold's overdrive is not lifted (IM3 -43.8 dBc
in the comparison, -42.5 dBc on the current schematic,
against the -46 dBc design target, -40 dBc specification).

The figures in the last column for option C are from the cal bench on the
schematic of that time (`signoff sim signoff/lawtune.toml cal --corner C
--samples 0 --schematic`), not from the probe deck, and were not repeated. On
the current schematic (run S of notes/review.md, 2026-12-24) tt locks in range
L at code 30 with 2.06 mW and 129.06 nV/rtHz, ss_hot in range H at code 32,
and ff_cold at code 10 of range L with IM3 -42.5 dBc.
