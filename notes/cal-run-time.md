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

Still over: on the drawn core's extraction the whole bench takes 6 min 24 s
on one thread on an idle machine (2026-12-24, notes/review.md, run times), of
which the calibration transient is 5 min 9 s; signoff/pending holds it as
cal-run-time.

Measured again, same command, same results (coarse 1, code 18, 20.132 MHz),
machine otherwise idle, 2026-12-24: 5 min 35 s once, and 6 min 26 s on a new
machine of the same kind (`time`, wall clock, with the 7 s extraction), where
the file times give 4 min 25 s for the calibration transient, 28 s for the
large-tone transient and 64 s for the two-tone transient. The same bench
varies by about a minute between idle runs, so one run in seconds cannot
show it under 6 minutes; it stays open. Not tried: a looser transient
tolerance (it would move the figures the rows judge), and fewer, wider
fingers in the drawn input pairs (a layout change that needs the corners,
DRC and LVS again).
