Design review of the lawtune plan
=================================

The plan was reviewed before any circuit existed, by reading the specification
and the plan and working concrete cases through them. A second reading later
added two cases (S1, S2). Each case below held for the plan as it was written;
the last column names the run or row of this project that answers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - With a 0.9 V common mode an NMOS pair at gm/ID 7 leaves about 0.1 V for
       its tail. At ss_cold, or near code 54 at ss_hot, the tail enters triode,
       the DAC no longer sets the current and the search pins at code 63.
     - serious
     - Input, BP and LP sit near 1.2 V; tails run at gm/ID 10 or more so that
       their VDSsat stays near 0.1 V.
     - ``optable`` bench (VDS minus VDSsat of tails and loads at codes 0, 32
       and 63, from a transient), every corner
   * - R2
     - Output conductance and CMFB sensing give gm/G of 20 to 50, so Q falls
       to 6.5 to 7.8 and moves with the current that calibration sets.
     - serious
     - Long-L loads (L = 3 um PMOS, L = 2 um pairs) and CMFB sensing by gates
       only; Cf across BP and LP with a 33 % gm split trims the rest.
     - ``optable`` (integrator gm/G at codes 0, 32, 63), ``sweep`` (Q at every
       code), ``ring``
   * - R3
     - At ff_cold the 200 mVpp tone compresses the loop pairs by 3 to 4 %, so
       the small-signal fc lands about 3.5 % high after calibration.
     - serious
     - During calibration one half of GmIn's signal pair has its gates moved
       to the input midpoint, which halves BP without moving any DC current.
     - ``cal``: fc in calibration mode against normal mode at the found code
       (``fc_calmode_shift_pct``)
   * - R4
     - With gm rising as about I^0.6 and a linear DAC, one step at the
       low codes is 2 to 3.3 % of fc, above the rounding budget.
     - serious
     - The DAC range is set from measured fc(code) curves; the half-LSB cell
       rounds to the nearest code.
     - ``sweep`` bench (fc at every code, largest step); ``cal`` prints the
       steps next to the found code
   * - R5
     - The SAR sampling dec on the rising edge races the SR latch, which
       changes 0.4 ns or more after that edge.
     - serious
     - The SAR takes dec on the falling edge, 25 ns after the decision.
     - ``tests/test_sar_cosim.py`` (dec changes 3 ns after the rising edge;
       every code change falls on a falling edge)
   * - R6
     - Cf, the 0.5 pF load and wiring take fc at the reset code to 18 to
       19 MHz at tt.
     - serious
     - C1 and C2 are sized with Cf, the load, the comparator and wire
       estimates in place.
     - ``cal``: ``fc_uncal`` row beside ``fc_cal``
   * - R7
     - A small-signal model and the transistor SAR lock on different fc
       (compression, sampling delay), so they pick neighbouring codes.
     - serious
     - The model will take the describing-function gm and the comparator
       path's delay from block runs at each corner.
     - model bench (not built yet, listed in ``signoff/pending``)
   * - R8
     - At 8 minutes a calibration run the CI exceeds its time.
     - budget
     - One run of the whole calibration with .ac, .noise and the two-tone
       transient; only the needed nodes are saved.
     - run times in ``notes/review.md``
   * - S1
     - Q, gain, noise and IM3 are set on the extracted core, but the plan
       judges them only in the models configuration, on the schematic. Wiring
       that adds excess phase could raise Q at ff_cold without any row
       failing.
     - serious
     - Once the core is drawn, a configuration of kind analog for lawtune_core
       runs cal, cmfb and ring on the extracted core (DAC and comparator as
       schematics) at every corner against the same limits.
     - not built yet: listed in ``signoff/pending``
   * - S2
     - At ff_cold the first trial (code 32) sits far below resonance, so the
       sampled BP is only a few mV and a comparator offset inside a 5 mV
       budget could reverse the MSB.
     - serious
     - The offset budget is set from the smallest sample at any trial and
       corner (3 mV at 3 sigma); the model's calibration cases will force
       +3 and -3 sigma offsets at every corner.
     - ``cal`` at ff_cold (BP at the first trial's clock edges, recorded in
       ``notes/review.md``); the comparator's offset Monte Carlo; the model
       cases are not built yet
