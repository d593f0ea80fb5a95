# Design review items and the runs that answer them

The review cases themselves are in doc/design_review.rst. This table says
what has been run for each and what it showed. All figures are from the
schematic (no layout is drawn yet), from runs made on 2026-12-23:
`signoff run signoff/lawtune.toml` (the whole configuration, all corners) and
`signoff sim signoff/lawtune.toml BENCH` for the optable and sweep benches.

| ID | Answered by | Result | State |
|---|---|---|---|
| R1 | optable bench: VDS - VDSsat of tails and loads at codes 0, 32, 63, from a 2 us transient | tt: Gm1 tail 258 / 121 / 37 mV, GmIn signal tail 238 / 88 / -6 mV, loads 303 mV or more. Code 63 puts the Gm1 tail in triode at ss_hot (-43 mV), ss_cold (-23 mV) and ff_hot (-12 mV) | met at tt up to code 32; open at code 63 on the slow and hot corners |
| R2 | optable (integrator gm/G), sweep (Q at every code) | tt: gm/G on LP 136 / 101 / 81 and on BP 107 / 79 / 64 at codes 0 / 32 / 63; Q 10.68 / 10.17 / 9.71. ss_hot code 63: gm/G 43 (LP), 49 (BP), Q 8.2 | met at tt; open at ss_hot and ff_hot code 63 |
| R3 | cal: fc in calibration mode against normal mode at the found code | shift below 0.001 % at every corner (tt 0.0000 %, largest 0.0005 % at ss_cold). The compression of the loop at the calibration amplitude (small-signal against large-signal fc) is not measured yet | mode change met; compression open |
| R4 | sweep: fc at every code; cal prints the steps beside the found code | tt: 13.02 to 23.37 MHz, largest step 2.28 % (code 0 to 1); step at the found code 0.69 % (tt, code 36), 1.66 to 1.70 % (ff_cold, code 8). ss_hot needs more than code 63 gives (17.55 MHz) | range open at ss_hot (notes/tuning-range.md) |
| R5 | tests/test_sar_cosim.py: dec changes 3 ns after the rising edge, the SAR samples on the falling edge | every code change falls on a falling edge; done after exactly 164 falling edges; the flow's constraint on dec is not written yet (flow not built) | met in co-simulation |
| R6 | cal: fc_uncal beside fc_cal | 19.55 MHz at tt (-2.3 %); 15.10 at ss_hot, 26.92 at ff_cold | met at tt |
| R7 | model bench | not built yet | open (signoff/pending) |
| R8 | run times | one cal run: 2 min 24 s on one thread (`signoff sim ... cal --corner tt`); the whole `signoff run` with 13 cal runs on 8 cores: 6 min 4 s; .ci/run on a clean clone: 5 min 57 s | met |
| S1 | configuration of kind analog on the extracted core | the core is not drawn yet | open (signoff/pending) |
| S2 | cal: BP at the first trial's eight decision edges (first_trial_bp_mv, the smallest of the eight) | +8.8 mV at ff_cold, +5.9 mV at ss_cold, -8.1 mV at ss_hot, -25.9 mV at tt (cal bench in .ci/run); the comparator's offset is 0.86 mV sigma (2.6 mV at 3 sigma) from 30 fixed-seed Monte Carlo runs at tt only | met on the schematic; forced offsets in the model open |

## Run times

| run | time |
|---|---|
| cal bench, tt, one thread | 2 min 24 s |
| `signoff run signoff/lawtune.toml` | 6 min 4 s |
| .ci/run on a clean clone with an empty HOME (pytest, the whole sign-off with its fault) | 5 min 57 s |
