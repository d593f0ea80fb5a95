# The comparator's clock with the kit cells as laid out

## Failure

The calibration locked 0.7 to 2.1 % low once the top level's kit cells
(clkbuf_4, the delay gates, dlclkp_1, the buf_2 and inv_2 drivers) were
simulated as laid out, that is with the junctions and capacitance of the
kit's own cell layouts extracted: a part at ff_hot with mismatch ended at
19.395 MHz, below the 3 % limit, and every nominal corner one code (tt one
range) lower than with the kit's cell netlists.

## Cause

The lock's clock share was counted on the kit's SPICE netlists of the cells,
which carry no junction areas and no wiring. The comparator's clock arrived
later than the budget assumed. Clock deck of the model bench (0.05 ns step,
the comparator and its 15 fF wire as load), design run
`python3 benches/clock_gates.py --config build/clock_gates` then
`signoff sim build/clock_gates/lawtune.toml clock_gates --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`,
2026-12-26, delay after the clk pin in ns:

| delay gates, cells | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 8, kit netlists | 3.398 | 2.870 | 2.505 | 2.483 | 3.260 |
| 8, as laid out | 5.115 | 4.384 | 3.929 | 3.647 | 4.861 |
| 5, as laid out | 3.361 | 2.962 | 2.693 | 2.419 | 3.202 |

A delay gate adds about 0.58 ns at tt as laid out against 0.39 ns in the
netlist. The lock moves by about -0.63 % of fc a nanosecond, so 1.6 to 1.7 ns
more at tt and ff_hot moved every lock down by about 1 %.

The benches had included the kit's cell netlists (the cal bench, the model
bench's clock deck, the comparator share runs), and mismatch ran at tt
alone, where margin was left.

## Fix

- layout/kit_cells.py (`make kitcells`) extracts the kit's own layouts of the
  six cells that the IP and its benches use with Magic (junction areas and
  perimeters, every capacitance, as the core is extracted), in the kit
  library's port order; the cal, start-up and model benches include that file
  in place of the kit's netlists.
- The clock path has five delay gates in place of eight: as laid out they give
  the delay that eight gave in the netlists, within -0.06 to +0.19 ns at the
  five corners (the table), so the lock-offset budget stands as it was.
- New rows in signoff/lawtune.toml: clock_delay (the model bench's clock deck,
  2 to 4 ns; eight gates as laid out read 5.115, 4.384 and 4.861 ns at tt,
  ss_hot and ff_hot, over it) and fc_cal_mismatch_ff_hot (five fixed mismatch
  samples at ff_hot).
- The cal and start-up decks set KLU's pivot threshold to 1e-2: with the
  extracted cells' coupling capacitors KLU's default (1e-3) took 17110 Newton
  iterations where the sparse solver took 7348 over the first 0.8 us at tt,
  and at 1e-2 it takes 7350; BP agrees with the sparse solver's within 2 uV
  over 3.6 us.

## Runs

Design runs of the cal bench on the extracted core, 2026-12-26:

- Eight gates as laid out (the tree of c409511 with the KLU pivot threshold,
  `signoff sim signoff/lawtune.toml cal --corner ff_hot --samples 5 -j 4`,
  stopped after three samples): the nominal part at (L, 13), 19.571 MHz;
  samples 1 to 3 at (L, 13) 19.385, (L, 12) 19.395 and (L, 14) 19.544 MHz.
  fc_cal_mismatch_ff_hot fails on samples 1 and 2.
- Five gates (the tree of 77787c8, `signoff sim signoff/lawtune.toml cal
  --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 5`, and `--corner
  ff_hot --samples 5 -j 3 --out build/signoff/ffhot_mm`): tt (H, 20)
  19.863 MHz, ss_hot (H, 44) 19.896, ff_hot (L, 14) 19.849, the settings and
  figures that the kit netlists and eight gates gave; ss_cold found (H, 40)
  and ff_cold (L, 16), the same settings, but both runs were cut by the
  bench's 20-minute time-out in their last analyses, with eleven runs on the
  8 cores. The five samples at ff_hot end at 19.658, 19.696, 19.821, 19.792
  and 19.819 MHz (codes 13 to 15 in range L).
- Run time of the calibration transient (12.1 us) at ff_cold, three runs
  side by side: 818 s and 163594 Newton iterations with the cells as laid out
  and the pivot threshold at 1e-2, 848 s and 165958 with the kit netlists at
  the default threshold. The cal bench's time-out is 30 minutes, as the cold
  corners' whole bench took over 20 with the cores shared.

Sign-off run of `.ci/run` on a clean clone of afee926 (empty HOME, ../shared
beside it), 2026-12-26, green: the settings found are those of the kit
netlists with eight gates at every corner (tt (H, 20) 19.863 MHz, ss_hot
(H, 44) 19.896, ss_cold (H, 40) 20.053, ff_cold (L, 16) 20.139, ff_hot
(L, 14) 19.849); fc_cal_mismatch 19.72 to 20.03 MHz at tt (two of eight
samples in range L, 2.29 and 2.34 mW; range H 1.83 to 1.86 mW);
fc_cal_mismatch_ff_hot 19.66 to 19.82 MHz; clock_delay 2.42 to 3.36 ns. The
lock offset's systematic shares: +0.52 (tt), -0.04 (ss_hot), +0.79
(ss_cold), +1.26 (ff_cold) and +0.09 % (ff_hot), against +0.50, +0.10,
+0.80, +1.29 and -0.05 % before. The run took 82 min 51 s (signoff/pending,
ci-time).
