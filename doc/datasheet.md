# lawtune: self-calibrating 20 MHz Gm-C bandpass biquad

lawtune is a second-order Gm-C bandpass filter for the IF strip of a
low-power receiver on SKY130, with its own start-up calibration. After reset a
successive-approximation search tunes the centre frequency to 20 MHz against a
reference tone, at a Q near 10 and unity gain, over 1.7 to 1.9 V and -40 to
85 C. The filter is two integrators in a loop (Gm1 and Gm2 on MIM capacitors)
fed by a differential-difference input transconductor (GmIn), whose second
pair sets the damping. One 6-bit current DAC with a half-LSB cell sets the
tails of all three transconductors, so their gm ratios, and with them Q and
gain, hold while the centre frequency is tuned. A coarse bit adds a slice to
every input pair for the slow and hot end of the range.

## Block diagram

```
            2 x 500 ohm               +------------ Cf (bpp-lpp, bpn-lpn) -----------+
 inp/inn ----/\/\---+                 |                                               |
                    v                 v                                               |
             +--------------+  BP  +------+   LP   +------+                           |
             | GmIn          |--o--| Gm1  |---o----| Gm2  |--(inverting)--> BP ------+
             | gin_a vin     |  |  +------+   |    +------+
             | - gin_b BP    |  C1            C2      every input pair has a slice
             +--------------+   |                     switched in by coarse (range H)
                                +--> bpp/bpn (next stage, 0.5 pF)
                                +--> preamplifier (en) + StrongARM + SR latch --> dec
 clk --> clock buffer --+--> SAR (SystemVerilog, falling edge) --> coarse, code[5:0], half, cal_en, done
                        +--> five delay gates --> clock gate (cal_en) --> comparator clock
 ibias (10 uA) --> bias (constant-gm, trimmed per range) --> 6-bit DAC + half-LSB cell --> one PMOS mirror --> tails
 rst_n --> buffer --> boost_n: GmIn's reference x4 while in reset (start-up)
```

![the drawn core](../layout/lawtune_core.png)

The drawn core (layout/lawtune_core.py) measures 350.0 x 217.0 um, 0.0757 mm2
by signoff's figure: C1 and C2 as two rows of ten 30 x 30 um MIM units above
the PMOS loads, the CMFBs, the NMOS pairs with their slices, GmIn's tails
with the CMFB quads, and Gm1's and Gm2's tails; every matched group has a
dummy finger at both ends of its diffusion. The DAC, comparator,
bias and the SAR are not drawn.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| inp, inn | input | common mode 1.2 V | differential input; during calibration the 20 MHz reference tone, 200 mVpp differential, through 500 ohm a side |
| bpp, bpn | output | common mode 2/3 of vdd | bandpass output; drives 0.5 pF a side (the next stage) |
| clk | input | 0 to vddd | 20 MHz calibration clock; its rising edge at the tone's rising zero crossing |
| rst_n | input | 0 to vddd | active low; release it at least 2 us after vdd, vddd and ibias are good, and calibration starts; a pulse on rst_n calibrates again |
| done | output | 0 to vddd | high when the calibration has finished; the setting is then held |
| ibias | input | about 0.7 V | 10 uA reference current into the pin; the bias subtracts copies of it (a sixteenth in both ranges and a quarter more in range L) from its constant-gm current, so it should hold over temperature (the drift figures assume a constant 10 uA) |
| vdd | supply | 1.7 to 1.9 V | analog supply |
| vddd | supply | 1.8 V | logic supply (kit standard cells) |
| vss | supply | 0 V | ground |

## Operation

Hold rst_n low while vdd, vddd and ibias come up, and apply the reference
tone and the clock. Release rst_n at least 2 us after the supplies and ibias
are good. The benches ramp both supplies in 100 ns, with ibias on from the
start, and release rst_n at 2.1 us. The SAR runs on the clock's falling edge. It first votes the coarse
bit with the code held at 20, then the six code bits, MSB first, each on a
majority of eight comparator decisions, and raises done 188 clock cycles after
the release (9.376 us at 20 MHz). During the search GmIn's signal gain is
halved and the DAC's half cell is off; at done the half cell turns on, the
comparator's clock stops and the setting is held until the next reset.

### Start-up

While rst_n is low the DAC gives GmIn four times its reference current, so
that GmIn's load-gate node slews four times faster and every bias node of the
core settles before the release (BP's and LP's common modes within 30 mV of
vcm by 1.65 us at tt and at ss_cold, design runs in notes/review.md). A rail
state (BP at ground, LP at vdd) that the core alone would leave only slowly is
thus passed through on GmIn's full current, not on a few percent of surplus.
At the release the boost turns off and the search loads the coarse vote's
setting; that step settles within the first 36 clock cycles, before the
vote's first sample. The start-up bench reads BP and BP's and LP's common
modes at each of the vote's eight sampling edges against the vote's setting
held and settled, at the same phase of the tone (rows startup_cm and
startup_amp below).

The bias block is self-biased (a beta multiplier): a start-up pull-down turns
it on whenever its diode node sits low and turns itself off once it runs. The
start-up bench reads the DAC's reference at the vote's first sample against
its settled value (row startup_reference): within 0.003 % at every corner.

### After the calibration: temperature and supply

The bias gives the DAC a reference that rises with temperature, about 2.0
times from -40 to 85 C in range L and 1.8 times in range H at tt (10.2, 15.7,
20.4 uA and 11.6, 16.8, 21.3 uA at -40, 27, 85 C; operating points of the
bias block alone into the DAC's diode, design runs), so that the loop pairs' gm,
and with it fc, holds at the setting the calibration found. What is left, at
the setting found at -40, 27 or 85 C and held over -40 to 85 C, is up to
2.27 % at tt, 4.69 % at the slow corners and 4.41 % at the fast ones (drift
bench, below), against the 2 % that the project's drift row asks; the row is
not met and stands in signoff/pending (the bias's per-range trim was set for
range H at 2/3 of range L's density, and the quarter-size slices give 4/5).
A 0.1 V step of the supply within 1.7 to 1.9 V moves fc by at most 0.73 %
(row supply_step, met). A
pulse on rst_n runs the calibration again, from the reset setting; an
application whose die temperature moves by more than a few tens of degrees
after power-up, and that needs fc within 2 %, should pulse it.

![fc against temperature at the setting found at 27 C](drift.png)

The drift bench finds each setting by the calibration's rule on small-signal
.ac votes (BP's phase at 20 MHz, the coarse vote and six bits, the half cell
then on), without the transient search's lock-offset shares, and holds it.

The calibration compares BP with the tone's phase: the comparator's clock
reaches it about 3.4 ns after the clk pin's rising edge at tt (five delay
gates, with the kit cells as laid out; 2.4 to 3.4 ns over the corners, row
clock_delay), and the comparator samples BP about 1.7 ns before that edge (its
preamplifier's lag of about 2.4 ns less its latch's own 0.55 ns), so the clock must rise at the tone's rising zero
crossing. A clock that rises late locks low, by about 0.58 % a nanosecond at
tt (the clock share's slope in the cal bench of the sign-off run below:
-1.90 % for 3.29 ns at Q 10.8). After done the setting no longer
depends on the tone or the clock, because the comparator's clock is gated off
and the SAR holds; the benches keep both running, so that case was not
simulated without them.

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone
of 62b131e, made on 2026-12-26 with an empty HOME (40 min 20 s on this machine's
8 cores; that of afee926, whose decks differ only in comment lines, printed the
same figures),
which ran `signoff run` on signoff/lawtune.toml (SIGNOFF OPEN on the
project's own rows drift, im3_found and im3_ranges, which stand in
signoff/pending) and on signoff/lawtune_core.toml. The transistor rows ran on
the **extracted** core, drawn by layout/lawtune_core.py and extracted by
Magic, with the DAC, comparator and bias as schematics and the top level's
kit cells as laid out (the kit's own cell layouts extracted by Magic,
layout/kit_cells.py); signoff's own table
marks them "schematic" because those three blocks are not drawn. core_q is
the drawn core alone, from its own bench. model_agree and model_cal come from
the model on block runs of the same kind; the logic and flow rows from the
RTL and the stock OpenROAD flow (no corners). startup_cm, startup_amp,
startup_reference, drift, supply_step, im3_found and im3_ranges are the
project's own rows (signoff/lawtune.toml). The table was printed by
`python3 doc/plots.py BUILD_SIGNOFF --table` from the run's values.csv files.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| fc_cal_tt | at least 19.4, at most 20.6 MHz | 19.8629 |  |  |  |  |
| fc_cal | at least 19.4, at most 20.6 MHz | 19.8629 | 19.8964 | 20.0526 | 20.1392 | 19.8486 |
| fc_cal_mismatch | at least 19.4, at most 20.6 MHz | 19.7215 to 20.0313 (8 mismatch samples) |  |  |  |  |
| cal_time | at most 10 us | 9.3764 | 9.3764 | 9.3766 | 9.3763 | 9.3763 |
| fc_uncal | reported MHz | 22.6995 | 18.2074 | 18.5021 | 28.5827 | 27.2355 |
| q | at least 8, at most 12  | 10.847 | 9.385 | 10.988 | 11.108 | 9.616 |
| gain | at least -3, at most 3 dB | 1.041 | 1.325 | 0.695 | -0.637 | -0.225 |
| noise | at most 160 nV/rtHz | 116.5 | 105.19 | 101.54 | 132.28 | 143.61 |
| noise_stretch | at most 120 (stretch) nV/rtHz | 116.5 | 105.19 | 101.54 | 132.28 | 143.61 |
| im3 | at most -40 dBc | -48.67 | -56.78 | -44.02 | -45.15 | -59.16 |
| power | at most 2.7 mW | 1.8272 |  |  |  |  |
| cmfb_pm | at least 45 deg | 72.4 to 80.43 (4 values) | 74.04 to 89.04 (4 values) | 75.71 to 82.92 (4 values) | 70.81 to 73.78 (4 values) | 71.44 to 87.74 (4 values) |
| loop_ring | at most 30  | 9.36 to 11.37 (5 values) | 8.066 to 10.79 (5 values) | 10.24 to 11.44 (5 values) | 10.51 to 12.18 (5 values) | 2.808 to 11.13 (5 values) |
| model_agree | at most 1.5 % | 0.001 |  |  |  |  |
| model_cal | at most 3 % | 0.917 | 0.844 | 1.668 | 1.508 | 1.214 |
| logic_bench | at most 0  | 0 |  |  |  |  |
| logic_reset | at most 0  | 0 |  |  |  |  |
| flow_violations | at most 0  | 0 |  |  |  |  |
| flow_setup | at least 0 ns | 6.3536 |  |  |  |  |
| flow_hold | at least 0 ns | 0.3206 |  |  |  |  |
| startup_cm | at most 20 mV | 0.2341 | 0.3864 | 1.1823 | 0.1664 | 0.0683 |
| startup_amp | at most 5 % | 0.1229 | 0.0676 | 0.1032 | 0.036 | 0.0019 |
| startup_reference | at most 1 % | 0.002 | 0.0014 | 0.0029 | 0.002 | 0 |
| clock_delay | at least 2, at most 4 ns | 3.361 | 2.962 | 2.693 | 2.419 | 3.202 |
| fc_cal_mismatch_ff_hot | at least 19.4, at most 20.6 MHz |  |  |  |  | 19.6579 to 19.8213 (5 mismatch samples) |
| drift | at most 2 % | 2.272 | 4.688 | 4.688 | 4.41 | 4.392 |
| supply_step | at most 1 % | 0.642 | 0.604 | 0.702 | 0.726 | 0.687 |
| im3_found | at most -46 dBc | -48.67 | -56.78 | -44.02 | -45.15 | -59.16 |
| im3_ranges | at most -46 dBc | -47.2 | -56.49 | -44.06 | -39.74 | -58.58 |
| core_q | at least 8, at most 12  | 10.818 | 9.344 | 10.974 | 11.083 | 9.561 |

Rows in the table: fc_cal_tt, fc_cal and fc_cal_mismatch are the centre
frequency after calibration (8 fixed mismatch samples at tt, which run the
calibration and its found setting's .ac alone); cal_time runs from the release
of rst_n to done; fc_uncal is the reset setting's centre frequency before
calibration; noise is input-referred at fc; im3 and im3_found are for two 25
mVpp tones at 19.5 and 20.5 MHz at the found setting, im3_ranges the worse of
each coarse range's lock within codes 8 to 56, found by the calibration's
rule on .ac with that range held; power is on vdd at tt, without the logic;
cmfb_pm is the common-mode loops' phase margin at the lowest and highest
settings; loop_ring is the Q of a free ring-down at five settings; model_cal
is the worst calibrated error of the model's 1000 seeds and its forced +3 and
-3 sigma offsets (comparator and loop pairs together); startup_cm,
startup_amp and startup_reference compare the core and the bias at the coarse
vote's eight sampling edges after power-up with the vote's setting held and
settled, at the same phase of the tone (the worst common-mode difference of
BP and LP, BP's difference in % of its settled amplitude, and the DAC's
reference at the first edge); drift is the worst change of fc over -40 to 85
C at the setting found at -40, 27 or 85 C and held, supply_step the change
for a 0.1 V supply step within 1.7 to 1.9 V (both on .ac, the drift bench);
core_q is the drawn core's Q at the setting the calibration's rule finds from
its .ac; clock_delay is the comparator's clock after the clk pin's rising
edge through the top level's clock path as laid out (the model bench's clock
deck, 0.05 ns step), and fc_cal_mismatch_ff_hot the centre frequency after
calibration of five fixed mismatch samples at ff_hot. At ff_hot loop_ring's 2.8 is read at (L, 63), where the core does
not hold its common mode; no search reaches that code there
(notes/top-codes-ff-hot.md).

The calibration found these settings (coarse bit, code): tt 1, 20; ss_hot 1,
44; ss_cold 1, 40; ff_cold 0, 16; ff_hot 0, 14. The model found the same
range, and the code within one, at every corner. Of the eight mismatch
samples at tt, six take range H (codes 20 to 22) and two range L (code 31):
tt's lock lies at the coarse vote's held code. The five samples at ff_hot
end at codes 13 to 15 of range L, 19.66 to 19.82 MHz.

## Area and power

| item | figure | source |
|---|---|---|
| core area, drawn | 0.0757 mm2 (75662 um2; 350.0 x 217.0 um) | signoff's figure lawtune_core.area_um2 in the run above, and the layout script's bounding box |
| supply power at tt, 1.8 V, 27 C, on vdd, range H at code 20 (the setting found) | 1.83 mW | cal bench, averaged over whole tone cycles after done, the run above |
| supply power at tt for each range that its mismatch samples take | range H (codes 20 to 22, six samples): 1.83 to 1.86 mW; range L (code 31, two samples): 2.29 and 2.34 mW | cal bench's lock runs of fc_cal_mismatch, the same run |
| supply power at the other corners after calibration | 2.97 (ss_hot, (H, 44)), 1.55 (ss_cold), 1.38 (ff_cold), 2.31 mW (ff_hot) | cal bench, the same run |
| the bias block's own current on vdd at tt, 27 C (multiplier, its output of which 15.7 uA is the DAC's reference, supply copy, vcm string, start-up pull-up) | 45 uA, besides the bench's 10 uA | an operating point of the block alone into the DAC's diode, design run |
| comparator while calibrating, en high | 31.6 uW at tt, 22.7 uW at ss_cold, 42 uW at ff_cold | benches/comp.sp and the comparator share runs (notes/comp-preamp.md), schematic |

The power depends on the range that the coarse vote picks and, with the
temperature-tracking reference, on the temperature: the cold corners lock at
less current. The comparator's
power during calibration is above its 30 uW budget at tt and ff_cold; it is off
after done (en low, 2.4 nW at tt).

## Curves

The curves are drawn by doc/plots.py from the run folders of the table's
sign-off run (.ci/run on a clean clone of afee926; extracted core, DAC,
comparator and bias as schematics, kit cells as laid out), the tuning curves
from `signoff sim signoff/lawtune.toml sweep --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--samples 0` on the circuits of d72b7df, 2026-12-25 (the sweep holds the
core, DAC and bias alone, which are unchanged since, and was not run again).

Response at the found setting of every corner:

![response](response.png)

Centre frequency against code for both coarse settings (sweep bench, every
setting's .ac on the extracted core, `signoff sim signoff/lawtune.toml sweep` at
the five corners on the same tree; gaps where the core has lost its common
mode, at the top codes at ff_hot; range H (dashed) now reaches less far
above range L than with the half-size slices):

![tuning](tuning.png)

Input-referred noise with the found setting held (.noise; the comparator's
clock is stopped after done, so this is the filter's own noise):

![noise](noise.png)

The calibration at tt: BP from power-up (GmIn boosted until rst_n is released at 2.1 us) through the search, and the code, coarse bit and done:

![calibration](calibration.png)

The model's residual error after calibration over its 1000 mismatch seeds at
every corner:

![residuals](residuals.png)

## Limits of use and what was not run

- The calibration runs once after reset; a pulse on rst_n runs it again
  (the SAR starts again from its reset setting). After it the setting is
  held: fc then moves with temperature by up to the drift figure above (the
  drift row is not met) and with supply by the supply-step figure; a part
  that must hold 2 % over a wide temperature swing should pulse rst_n when
  the die temperature has moved. The drift was simulated on .ac at settings
  that the calibration's rule finds on .ac, not with the whole IP's
  transient at each temperature.
- Only the core is drawn and extracted. The DAC, comparator and bias are
  simulated as schematics, the SAR as RTL. The top level's kit cells (clock
  buffer, delay gates, clock gate, drivers) are the kit's own cell layouts
  extracted by Magic with their junctions and capacitance; the wiring
  between them is not drawn, and the top level carries 15 fF on the
  comparator's clock and 5 fF on dec as estimates.
- Noise is from .noise with the setting held and the comparator's clock
  stopped, as the IP runs after done; no periodic noise analysis was run.
- Mismatch was simulated on the transistors with 8 fixed seeds at the
  typical corner and 5 at ff_hot (the lowest locks), and once, outside the
  sign-off, at ss_cold and ff_cold
  (notes/review.md); the model covers 1000 seeds at every corner with sigmas from
  the kit's matching constants (notes/model.md).
- The start-up was simulated with the supplies ramping in 100 ns and ibias on
  from the start, at the five corners; slower supply or bias ramps were not
  run, and the release rule counts from when they are good.
- Not run: supply rejection, blocking and large out-of-band signals, ESD, and
  the fourth-order cascade.
