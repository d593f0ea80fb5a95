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
     - The model takes the describing-function gm and the comparator
       path's delay from block runs at each corner.
     - ``model`` bench: both found settings and ``fc_agree_pct`` at tt
       (``notes/model.md``; on the extracted core tt sits at the coarse
       boundary and the two take different ranges, 0.50 % apart)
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
     - ``signoff/lawtune.toml`` gives the core its layout, so cal, cmfb and
       ring run on the extracted core; ``signoff/lawtune_core.toml`` adds DRC,
       LVS and the core bench (``notes/review.md``)
   * - S2
     - At ff_cold the first trial (code 32) sits far below resonance, so the
       sampled BP is only a few mV and a comparator offset inside a 5 mV
       budget could reverse the MSB.
     - serious
     - The offset budget is set from the smallest sample at any trial and
       corner (3 mV at 3 sigma); the model's calibration cases force +3 and
       -3 sigma offsets at every corner.
     - ``cal`` at ff_cold (BP at the first trial's clock edges, recorded in
       ``notes/review.md``); the comparator's offset Monte Carlo; the
       ``model`` bench's forced offsets (``offset_plus3_err_pct``,
       ``offset_minus3_err_pct``)

Review of the whole circuit at typical
--------------------------------------

A later review ran the whole circuit at every corner on the schematic and
found the cases below. Each is answered in ``notes/review.md`` with the run
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - L1
     - Current alone cannot tune across the corners: ss_hot pinned at code 63
       (17.55 MHz) while ff_cold ran at the lowest overdrive.
     - serious
     - A coarse slice on every input pair at the slow end, wider tails, a
       rescaled DAC; the SAR votes the coarse bit first
       (``notes/coarse-step-comparison.md``).
     - ``cal`` prints the coarse setting beside the code; ``sweep`` over both
       settings; ``optable`` at a given setting
   * - L2
     - Noise 171.9 nV/rtHz at ff_hot against 160.
     - serious
     - Larger C1 and C2, loads at L = 6 um and lower gm/ID.
     - ``cal`` at every corner; ranking at ff_hot in ``notes/noise-hot.md``
   * - L3
     - IM3 -41.1 dBc at ff_cold, 1 dB of margin.
     - serious
     - Target -46 dBc on the schematic; not reached at ff_cold (the slice
       does not lift its overdrive), written down as a miss.
     - ``cal`` at every corner
   * - L4
     - Q from 8.2 to 11.7 across corners.
     - moderate
     - The tails stay saturated; loads get headroom (vcm 2/3 vdd); GmIn's
       slices hold Q between the settings.
     - ``cal``; ``ring`` and ``cmfb`` at the lowest and highest settings
   * - L5
     - Every corner locked 0.6 to 1.7 % high.
     - moderate
     - Each share measured with its sign; delay gates in the IP's clock
       path cancel the constant lag.
     - ``cal`` prints the shares; a design run with the clock 1 ns later
   * - L6
     - The comparator offset known at tt only.
     - moderate
     - Offset runs at ss_cold and ff_cold.
     - ``cal`` prints the smallest BP at the coarse and first current
       trials' edges; ``benches/comp_offset_mc.sh``
   * - L7
     - The CM phase margin is a two-pole fit.
     - minor
     - Once compared with an open-loop CM loop gain at tt and ff_cold.
     - ``notes/review.md``

Review of the revised plan (coarse step)
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - P1
     - A capacitor step at the fast end leaves ss_hot where it is.
     - serious
     - The coarse step is a slice added at the slow end.
     - ``optable`` and ``sweep`` at ss_hot
   * - P2
     - One coarse bit cannot reach a 1.8 : 1 overdrive band; two bits miss
       10 us.
     - serious
     - One coarse bit (188 cycles, 9.4 us); absolute targets in place of an
       overdrive ratio; the cal transient runs past done for the power
       average.
     - ``cal`` prints the coarse setting and calibration time
   * - P3
     - A plain SAR decides the coarse bit at the edge of its range.
     - serious
     - The vote holds the code at 20 (the slow corner's range H is 15 %
       below 20 MHz there); range L at code 56 lies above range H at code 20.
     - ``tests/test_sar_cosim.py`` across the boundary; ``sweep``
       (``overlap_pct``); ``cal`` at every corner
   * - P4
     - Q does not hold across a capacitor step.
     - serious
     - No capacitor is switched; the slices add no current or capacitance to
       the signal nodes, and GmIn's slices hold Q.
     - ``sweep`` and ``ring`` over both settings
   * - P5
     - The fc budget is 2.8 % of 3 %, and the clock-delay share had the
       wrong sign.
     - serious
     - Shares budgeted with their signs; delay gates cancel the lag.
     - as L5

Review of the corners, core layout and model landing
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - E1
     - The coarse vote read the core while it was still starting: at tt its
       eight samples at (H, 20) read -5.5 to +1.9 mV where the settled
       setting reads +15.6 mV, so tt, ss_cold and 5 of 8 tt seeds kept
       range H where range L is right.
     - serious
     - The core settles before the release (E2); the datasheet lets rst_n go
       2 us after the supplies and ibias are good, and the cal and model
       benches release it so.
     - ``startup`` rows at every corner; ``cal`` prints BP at the vote's
       eight samples and at the same setting held and settled
       (``coarse_settled``); ``fc_cal_mismatch`` seeds at tt
   * - E2
     - At power-up BP sat at ground and LP at vdd, and the core left that
       state on a few percent of surplus current (LP at the rail until
       2.0 us at ss_cold).
     - serious
     - While rst_n is low the DAC gives GmIn four times its reference
       current, so its 13 pF load-gate node slews four times faster and BP
       leaves ground on GmIn's full current. A hold of Gm2's bias through the
       DAC was tried first and crashed BP at the release
       (``notes/startup-gm2-hold.md``).
     - ``startup`` bench (``startup_cm``, ``startup_amp``) and its planted
       fault ``tests/faults/startup_boost_polarity.patch``
   * - E3
     - The comparator's clocked input on BP moved the lock by about 0.8 % at
       tt, filed nowhere and missing from the model.
     - serious
     - A continuous-time preamplifier switched by en, with a gate-load trim,
       in front of a smaller StrongARM; five delay gates re-centre the
       comparator's sampling time (``notes/comp-preamp.md``,
       ``notes/lock-offset-comparator-sampling.md``).
     - ``cal`` prints ``offset_comparator_pct`` (load and sampling time) and
       ``offset_systematic_pct`` at every corner; the model carries the same
       share
   * - E4
     - IM3 at the cold corners is set by the loop pairs' low overdrive.
     - serious
     - Ranked: Gm2's loop pair first, Gm1's next, GmIn's signal pair
       third, all in phase. The slices went from half to a quarter of their
       pairs, so range H runs the loop pairs at 4/5 of range L's density:
       ss_cold reads -44.02 dBc at (H, 40) on the extracted core (-42.16
       before), ff_cold -45.13 at (L, 16). The project's -46 dBc rows miss at
       ss_cold and ff_cold, and at ff_cold's range-H lock (-39.74 at (H, 9)),
       and stand in ``signoff/pending`` with their attempts
       (``notes/im3-ranking.md``, ``notes/review.md``, run Y).
     - ``im3`` bench (``im3_ranges``), ``cal`` (``im3``, ``im3_found``);
       ``benches/im3_rank.py`` and ``benches/pair_study.py`` (design runs)
   * - E5
     - core_q's bench holds undrawn blocks.
     - serious
     - The core bench holds lawtune_core alone: ideal tail currents at the
       DAC's counts and the LSB of the bias's design equation at the corner,
       vcm from a source, 0.5 pF and the comparator's input (a kit MIM
       capacitor) a side; it finds its setting by the calibration's rule on
       .ac (B4 of the later review) and reads Q 9.386 to 10.837 there on the
       extracted core (``notes/review.md``, E5, E8 and B4), 9.344 to 11.083
       with the quarter slices and the wider tails (run Y).
     - ``core`` bench, row ``core_q`` of ``signoff/lawtune_core.toml``
       (SIGNOFF PASS on fb97f27)
   * - E6
     - Diffusion ends differ between the halves of matched pairs.
     - not stated
     - A dummy finger at both ends inside every matched group's diffusion
       (20 groups), each shorted to the net of the column it continues, so
       that LVS drops it (``notes/layout-dummy-fingers.md``). DRC clean in
       KLayout and Magic, LVS matched, 0.0744 mm2.
     - ``tests/test_layout.py`` (equal diffusion-end fingers in each group;
       floorplans with a dummy missing or misplaced refused); the core's
       ``drc`` and ``lvs`` checks
   * - E7
     - The model's offset is the comparator's alone; pair offsets enter as
       tail current only.
     - not stated
     - Gm1's and Gm2's input offsets, through BP's node equations at DC, join
       the comparator's in the model's draws.
     - ``tests/test_model.py`` (offset sum); ``model`` prints each sigma and
       the whole
   * - E8
     - Operating points of the cmfb, ring and core benches converge only by
       ngspice's transient fallback.
     - not stated
     - Node sets on the CM nodes in the cmfb, ring and core benches: no run
       log holds a gmin, source-stepping or transient note at any corner
       (``notes/op-transient-fallback.md``). At ff_hot's code 63 the
       equilibrium near vcm was a latch; Gm1's and Gm2's tails three times
       as wide and the loads at L = 4 hold it (86.9 deg,
       ``notes/cm-top-codes-unstable.md``). With them a few points at the hot
       corners need gmin stepping (a DC solution, counted as op_stepped);
       the cmfb and ring posts refuse the transient fallback.
     - the run logs of ``cmfb``, ``ring`` and ``core`` at the five corners
       (``notes/review.md``, E5, E8 and B4); ``core`` prints
       ``op_gmin_stepped`` and refuses a fallback
   * - E9
     - fc drifts by +15.8 and -9.9 % over temperature after calibration.
     - serious
     - A constant-gm beta multiplier in the bias block, with copies of the
       bench's constant current and a supply-dependent current subtracted,
       its trim switched per coarse range (``notes/bias-drift.md``,
       ``notes/bias-range-slope.md``, ``notes/bias-startup.md``). The
       worst drift is now 2.04 to 4.07 % against 2 % (a bow left at every
       corner), against about 25 to 31 % before; the supply step is within
       0.81 % (``notes/review.md``, run Z).
     - ``drift`` bench (rows ``drift``, pending, and ``supply_step``) and
       its planted fault ``tests/faults/bias_supply_resistor_to_vss.patch``;
       ``startup_reference`` row for the self-biased block's start-up

Review of the start-up and temperature-bias landing
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - B1
     - The reference spreads about 5 : 1 over the legal corners, and the
       search trials codes whose common mode is lost.
     - serious
     - Not answered yet: the reference and the DAC's span belong to the
       temperature-bias work, built on the settled pair cell (B5). ff_hot's
       top codes hold a common-mode latch (``notes/cm-top-codes-unstable.md``).
     - open (``signoff/pending``: top-codes-ff-hot, cmfb_pm)
   * - B2
     - The temperature law depends on the ibias pin.
     - serious for a product
     - Not answered yet (temperature-bias work).
     - open
   * - B3
     - The start-up rows read the CMFB's static error, not start-up.
     - moderate
     - The rows compare BP and both common modes at the coarse vote's eight
       sampling edges with the vote's setting held and settled, at the same
       phase of the tone; met at the five corners and the four crossings,
       the boost fault still caught (46.7 %).
     - ``startup`` bench (``startup_cm``, ``startup_amp``,
       ``startup_reference``), its fault; ``tests/test_startup_bench.py``
       (``notes/review.md``, B3)
   * - B4
     - core_q is read at a setting the calibration never finds.
     - serious for the sign-off
     - The core bench finds its setting by the calibration's rule on .ac
       and reads Q there: 9.386 to 10.837 on the extracted core alone.
     - ``core`` bench, ``core_q`` (lawtune_core SIGNOFF PASS on fb97f27)
   * - B5
     - IM3 has 1.1 dB of margin at a cold crossing.
     - serious
     - As E4, judged at the crossings: ff_highrc_cold reads -43.2 dBc at
       (H, 48) (-41.1 before); the other crossings -47.1 to -60.8
       (``notes/crossings.md``, the quarter slices with the first tails).
       ff_cold's range-H lock reads -39.74 dBc at (H, 9), below the
       specification's -40, though a part of that process takes range L.
     - ``cal`` and ``im3`` through the crossings' scratch configuration
       (``benches/crossings.py``)
   * - B6
     - The lock rests on two large shares of different physics.
     - moderate
     - Not answered yet (temperature-bias work).
     - open
   * - K1
     - The kit cells as laid out clock the comparator 3.6 to 5.1 ns late;
       ff_hot parts lock below 19.4 MHz.
     - serious
     - Benches extract the kit's cell layouts; five delay gates, not eight
       (``notes/clock-path-kit-cells.md``).
     - ``clock_delay``, ``fc_cal_mismatch_ff_hot``
