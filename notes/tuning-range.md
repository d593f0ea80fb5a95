# Tuning range at ss_hot

With the first-cut core and tail currents from ideal sources (quick .ac runs
in build/core, 0.5 pF load, reset-code currents scaled by k):

| corner | k = 0.39 (code 0) | k = 1 (reset) | k = 1.57 (code 63) | k = 2.2 |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 13.0 MHz | 19.8 MHz | 23.8 MHz | |
| ss, 1.7 V, 85 C, cap high | 10.4 MHz | 15.5 MHz | 17.8 MHz | 18.4 MHz |
| ff, 1.9 V, -40 C, cap low | 17.2 MHz | 27.3 MHz | 33.2 MHz | 38.2 MHz |

Cause: the loop pairs run in strong inversion, so fc grows only as about the
square root of the tail current (exponent 0.41 at tt), and at ss_hot the
Gm1 tail leaves saturation above k = 1.5 at 1.7 V. A linear DAC that resets
at code 32 cannot span the 0.5x to 2.1x current that ss_hot and ff_cold need.
ff_cold is covered; ss_hot is not.

Status: open. The typical corner calibrates; fc_cal at ss_hot is expected to
pin at code 63 near 17.8 MHz. Ways to close it belong to the corner work:
a coarse capacitor step selected before the search, pairs nearer weak
inversion with a higher common mode, or a DAC whose range is set from these
curves (R4).
