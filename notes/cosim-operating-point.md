# Analyses at the found code read code 0

Figures of the failing design or attempt below come from its runs at the time, not repeated.

The first complete calibration run found code 36, but the .ac, .noise and
two-tone runs after it all showed 12.9 MHz, the response at code 0.

Cause: ngspice's d_cosim evaluates the Verilator model only in a transient.
In an operating point its outputs stay at 0, so every analysis that starts
from an operating point (.ac, .noise, and the bias point of a new transient)
saw the DAC at code 0 whatever the logic held. A test override added to the
logic did not help for the same reason.

Fix: the cal bench forces the driven nets (code bits, half, calh, calhb)
through 1 ohm from its own sources for the analyses at a held code, and
leaves those sources on 1 Tohm during the calibration transient. The logic
keeps only its specified ports.
