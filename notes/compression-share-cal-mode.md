# Compression share measured outside calibration mode

Figures of the failing design or attempt below come from its runs at the time, not repeated.

The first cal bench with the lock offset's shares took the loop's phase at
20 MHz from a transient of the calibration tone with GmIn in normal mode. It
printed a compression share of 0.9 % at tt and 2.3 % at ff_cold, and a rest
of -3.0 % at ff_cold, more than one step (runs of that first bench, not
repeated).

Cause: during the search half of GmIn's signal pair has its gates at the
input midpoint, so BP carries half the amplitude; compression goes as the
square of the amplitude, and the transient without calibration mode read it
about four times too large.

Fix: the transient, and the .ac that gives the lag and the small-signal phase,
run in calibration mode (cal_mode = 1), as the search sees the loop. The
shares now read 0.35 % (tt) and 0.71 % (ff_cold) on the schematic (run S of
notes/review.md, 2026-12-24).
