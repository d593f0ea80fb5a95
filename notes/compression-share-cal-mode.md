# Compression share measured outside calibration mode

The first cal bench with the lock offset's shares took the loop's phase at
20 MHz from a transient of the calibration tone with GmIn in normal mode. It
printed a compression share of 0.9 % at tt and 2.3 % at ff_cold, and a rest
of -3.0 % at ff_cold, more than one step.

Cause: during the search half of GmIn's signal pair has its gates at the
input midpoint, so BP carries half the amplitude; compression goes as the
square of the amplitude, and the transient without calibration mode read it
about four times too large.

Fix: the transient, and the .ac that gives the lag and the small-signal phase,
run in calibration mode (cal_mode = 1), as the search sees the loop. The
shares then read 0.24 % (tt) and 0.68 % (ff_cold).
