# Calibration bench too slow on the extracted core

The first cal run on the extracted core (`signoff sim signoff/lawtune.toml cal
--corner tt --samples 0`) had not finished its calibration transient after
7 minutes on one thread, against a budget of 6 minutes for the whole bench.
The same bench on the schematic took about 4.5 minutes.

Cause: ngspice evaluates every MOSFET instance at every time step. Magic
extracts one device per finger, so the drawn core gave about 680 MOSFETs
against 108 instances in the schematic; and the DAC, written as 76 unit cells
of two devices plus one PMOS device per mirror unit, was already about 230
instances, more than the core. A longer maximum time step (2.5 ns in place of
1 ns) saved nothing and moved the found code by one.

Fix: the tail, load and CMFB groups use fewer, wider fingers (same W and L;
the drawn core now extracts to 437 MOSFETs), and the DAC is written with one
device a bit, each of 2^k one-micron fingers, so it is 24 instances. Every
unit is still one finger of the same size, so the bits keep their ratios and
the kit's mismatch model sees the same total area. The cal bench on the
schematic then took 2 min 18 s on one thread.

The figures above are from earlier design runs of the bench, on the designs
of their time, not repeated. The runs below are on the tree of this note,
2026-12-24, machine otherwise idle, `time` wall clock with the 7 s
extraction, `signoff sim signoff/lawtune.toml cal --corner tt --samples 0 -j 1`
on the extracted core.

Still over with the fix: 6 min 26 s, of which the file times give 4 min 25 s
for the calibration transient, 28 s for the large-tone transient and 64 s for
the two-tone transient (coarse 1, code 18, 20.132 MHz).

Second cause: with any XSPICE A device in the circuit (the SAR's d_cosim and
its bridges), ngspice lowers trtol for the whole circuit from SPICE's default
of 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in cal.log), so every
analog node's time step is held about seven times tighter than in the
analog-only benches. Fix: the cal deck sets `set xtrtol=7`, which keeps the
default for the analog parts ("Override trtol to 7" in cal.log). Same command:
4 min 22 s, of which the calibration transient is 2 min 44 s, the large-tone
transient 20 s and the two-tone transient 43 s.

Against the run with trtol 1: the same coarse setting and code, fc
20.132 MHz, Q 10.468, gain -0.474 dB, noise 128.02 nV/rtHz, power 1.5228 mW
and done at 9.3763 us; IM3 -45.16 against -45.17 dBc; BP at the coarse
trial's edges -2.445 against -2.424 mV and at the first current trial's
12.132 against 12.13 mV. The clock path's delay, read where gclk crosses half
the supply, moved from 1.103 to 1.205 ns: the edge now has about three points
of 0.18 ns across its swing, and the 140 edges from 1.2 to 8.2 us read 1.08 to
1.21 ns, so the lock offset's clock share (-0.662 against -0.723 %) is known
to about 0.06 % of fc, a tenth of a code step; the rows do not read it.

On the schematic at ss_cold (`signoff sim signoff/lawtune.toml cal --corner
ss_cold --schematic --samples 0`, with and without the setting, same day) both
find coarse 1, code 14, but the .ac at the held setting moves: fc 20.046
against 20.030 MHz, gain -0.69 against -0.65 dB, the calibration mode's fc
shift 0.0071 against 0.0871 %, noise 113.87 against 113.91 nV/rtHz, IM3
-41.60 against -41.61 dBc (trtol 1 first). Those .ac runs follow a reset
after the transient and their operating points converge without a fallback,
so how the transient's tolerance reaches them has not been traced; the shift
is 0.08 % of fc, a twentieth of a code step there.

Not tried: a looser reltol, or fewer, wider fingers in the drawn input pairs.

## Time-out in CI (2026-12-26)

Failure: CI's run of e4f1940 ended red, exit 2 after 6139 s. The part of
its output that was kept held the drawn core's sign-off (SIGNOFF PASS),
make's error from the test target and the open list; the whole circuit's
sign-off had printed earlier, so which of its items failed was not seen.

Likely cause (not proven, as the failing item was not seen): a run's
time-out. In the sign-off run of afee926 here (82 min 51 s, all green), the
file times of each run folder give the cal bench's ff_cold run 1725 s
against its 30-minute time-out: 1004 s of calibration transient with eight
runs sharing the 8 cores, then 720 s of .ac, .noise and the large-tone, the
clocked, the vote and the two-tone transients (94, 126, 145 and 218 s). The
start-up bench's ff_cold run took 492 s of its 10 minutes and the model
bench's tt run 799 s of its 25. CI's run took 6139 s against 4971 s here,
about a quarter slower, which is enough to carry the ff_cold run past 30
minutes. The commits after afee926 changed the generated decks in comment
lines only.

Fix: the time-outs are about twice the longest run seen here (cal 60, start-up
20, model 30 minutes). The drawn core's sign-off now runs before the whole
circuit's and .ci/run prints the open list first, so that the whole
circuit's check lines and verdict end CI's output. Nothing was made faster:
CI's time stays in the open list (ci-time).

Where the time goes: the calibration deck of tt cut to 3 us (stopped after the
transient, `rusage all`), alone on the machine: 186 s, 5947 time points (589
rejected), 29055 Newton iterations, 4361 equations; device loading 146 s,
factoring 15 s, solving 4 s. About 5 ms a load, for the roughly 680 MOSFETs
of the extracted core and those of the DAC, bias, comparator and kit cells.
The same 3 us with one setting changed, six runs side by side (the base run
took 203 s there):

| setting | time | points | iterations | taken |
|---|---|---|---|---|
| option bypass=1 | 136 s | 5956 | 29162 | no: the comparator's clock edges moved by up to 114 ps and BP by up to 1.0 mV of 87 mV |
| option gmin=1e-12 (the default, as a control) | 198 s | 5947 | 29055 | the same points and waveform as the base run |
| option method=gear | 274 s | 8887 | 40463 | no: slower |
| option sparse | 273 s | 5947 | 29050 | no: slower |

Not tried: fewer time points through a longer maximum step (an earlier
2.5 ns step moved the found code by one), a looser reltol, or a cheaper
transistor count in the drawn core or the DAC.

Run after the fix: `.ci/run` on a clean clone of 62b131e (the time-outs above,
decks as afee926's but for comment lines), alone on this machine's 8 cores on
2026-12-26 after a restart, with an empty HOME: green, 40 min 20 s in all;
signoff/lawtune.toml's spec stage 1332 s, fault stage 1009 s (5 of 5 caught),
the cal bench's ff_cold run 755 s, its tt run 552 s, the model bench's tt run
353 s. Its results table, drawn again by `doc/plots.py --table` from its
values.csv, is the one README quotes from afee926's run, and so are the
settings found, the lock-offset shares, the cal bench's clock delays and the
tt samples' power read from its cal run folders. The
same decks took about twice as long earlier that day, so the time a run takes
here moves with the machine's state by about a factor of two; why was not
found.
