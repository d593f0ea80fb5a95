# The model of errors and noise

model/lawtune_model.py solves the core's two node equations (BP and LP) at
each frequency, with gm1, gm2, gin_a, gin_b, G1, G2, C1, C2 and Cf and one
parasitic pole for the loop pairs and one for GmIn's signal pair. The
determinant is the plan's D(s) when the poles are left out, and a test holds
it to the closed form with gm1 above and below gm2. Noise is a current at
each node, 4kT n gm for each transconductor (its pair, loads and CMFB), plus
the source resistance. The calibration runs the SAR's rule: the coarse vote at
code 20, then six bits MSB first, each on a noiseless vote of BP at the
comparator's sampling instant, with the half cell off and GmIn's signal pair
halved; the found setting's fc is then taken in normal mode with the half cell
on.

The vote reads BP at arg H + phi_comp + w0 tau, plus the offset at the
comparator. phi_comp is BP's phase change at the tone while the comparator is
clocked and enabled, as it is through the whole search, against the comparator
idle; tau is the clock path's delay. A lag during the search locks high: the
lock offset's share of the comparator's clocked input is -phi_comp / 2Q, as the
clock delay's is -w0 tau / 2Q. The offset at the comparator is its own plus the
loop pairs' input offsets as they reach BP's DC. The node equations at s = 0,
(G1 + gin_b) V1 + gm2 (V2 + vos2) = 0 and -gm1 (V1 + vos1) + G2 V2 = 0, give

    V1 = -(gm1 gm2 vos1 + gm2 G2 vos2) / a0,  a0 = (G1 + gin_b) G2 + gm1 gm2.

The loop holds Gm1's input at zero, so Gm1's offset reaches BP whole (0.999 at
ff_cold), and Gm2's is divided by gm1 / G2 (0.008). In range H each pair's
offset is the gm-weighted mean of the pair's and its slice's (the slice is a
third of the width at the same density). GmIn's pairs reach BP divided by about
gm1 gm2 / (G2 gin) and are left out. Each seed draws the comparator's offset
first, then the DAC and tail errors, then the four threshold differences; the
forced offsets are +-3 sigma of the whole offset, the three sigmas summed as
squares at the nominal setting.

## Where its numbers come from

The model bench (benches/model.py) simulates the blocks at the corner and
writes record.json in its run folder:

| figure | block run |
|---|---|
| gm1, gm2, Cf and the loop pole | the core's 2 x 2 port admittance at 20 MHz from currents injected into BP and LP (both coarse settings, every eighth code and 63, DAC and bias as schematics, the comparator and 0.5 pF as load) |
| G2, C1, C2, G1 + gin_b | the same admittance; BP's loss G1 is taken as 0.75 of LP's (Gm2's loads against Gm1's), because only the ports reach the extracted core |
| gin_a, its pole, gin_a in calibration mode | the source's drive through 500 ohm a side, referred to a current at BP |
| n_loop, n_in | .noise at BP and at LP, less the source resistance, solved for the two node currents |
| DAC units, the half cell | operating points of the DAC and bias at every code and with the half cell on, into copies of the core's three reference diodes |
| sampling delay | the clock path of ip/lawtune.spice (buffer, delay gates, clock gate, the kit cells as laid out) into the comparator |
| compression (k_df) | BP's phase at 20 MHz in calibration mode at the tone's amplitude, comparator idle, against its .ac phase, at the setting that the model finds without it and without phi_comp |
| phi_comp, the comparator's clocked input | BP's phase at 20 MHz in the same run with the comparator clocked and enabled against idle, plus w0 times where the comparator samples after its clock's edge (cal.aperture, the comparator alone): the fixture's comp_on drives its clock from vddd through 100 ohm with 0.2 ns edges, crossing half of vddd the sampling delay after the tone's rising zero crossing, and en high; the bench checks both runs' clock, enable and edge time |

The sigmas are not drawn from block runs. signoff turns the kit's mismatch
models on only for a row's samples, and the model rows have none, so the bench
takes the kit's threshold matching constants (models_global.spice, 3.356 mV um
for nfet_01v8, 5.856 mV um for pfet_01v8) with the gm/ID of each device from
the block runs: the DAC unit (1 x 4 um, about 1.9 % at tt), the tail mirrors
of each pair (about 1 % for Gm1 and Gm2, 3 % for GmIn) and the comparator's
offset: its preamplifier's pair (12 x 4 um), and its StrongARM's pair
(4 x 1 um) and latch pair's share (0.14) over the preamplifier's gain of 4.5,
0.87 mV in all (benches/model.py; the load resistors' share is left out). The
comparator's Monte Carlo design runs give 0.94, 0.86 and 0.88 mV at tt,
ss_cold and ff_cold (notes/comp-preamp.md). This stands in signoff/pending.

The loop pairs' threshold differences come from the same constant and the
areas that the bench reads from ip/lawtune_core.spice: Gm1's pair, 45 x 2 um
a side, 0.500 mV, its slice 0.708 mV (0.408 mV for the pair in range H); Gm2's
pair, 33.6 x 2 um, 0.579 mV, its slice 0.819 mV. The whole offset at the
comparator is then 1.00 mV in range L with the comparator's 0.87 mV (0.969 mV with the 0.83 mV of the earlier comparator). Only the input pairs are drawn. The
threshold mismatch of LP's loads also refers to Gm1's input: by hand from the
sizes and the gm/ID in the core's comments at tt, about 0.17 mV from the fixed
loads (393 x 6 um, about gm1 of gm) and 0.14 mV from the CMFB's loads (101 x
3 um, about 0.3 gm1), 0.2 mV together, which would lift Gm1's 0.50 mV to about
0.54 mV. The model does not carry them yet.

## Against the transistors

All five corners on the extracted core, with the DAC, comparator and bias as
schematics (the model bench in the run of .ci/run on a clean clone of 5ebce7b,
2026-12-24):

| corner | model: coarse, code | model fc (MHz) | Q | noise (nV/rtHz) | cal_err_pct, 1000 seeds and +-3 sigma | mean, 3 sigma (%) |
|---|---|---|---|---|---|---|
| tt | 0, 36 | 20.031 | 9.69 | 124.1 | 0.74 | 0.12, 0.77 |
| ss_hot | 1, 39 | 20.119 | 9.30 | 118.9 | 0.90 | 0.39, 0.69 |
| ss_cold | 0, 31 | 20.055 | 9.99 | 111.0 | 1.23 | 0.43, 1.10 |
| ff_cold | 0, 12 | 19.964 | 10.70 | 130.2 | 1.85 | 0.54, 1.95 |
| ff_hot | 0, 38 | 20.010 | 9.35 | 138.1 | 0.61 | 0.04, 0.68 |

At tt the transistor calibration in the same run found coarse 1 and code 18,
20.132 MHz: fc_agree_pct is 0.50. The settings differed because the
transistors' coarse vote read a core that was still starting (design review
E1); the model's vote at code 20 of range H read fc above 20 MHz, as the
settled core does. With the start-up fixed both take range L at tt (below). The design review's
test that both find the same code is therefore not met at tt on the extracted
core. On the schematic (`signoff sim signoff/lawtune.toml model --corner tt
--schematic`, 2026-12-24, the tree of this note) both found coarse 0 and code
30: 20.045 against 20.044 MHz (fc_agree_pct 0.003), Q 9.941 against 9.932,
gain -0.296 against -0.298 dB, noise 129.05 against 129.06 nV/rtHz. The noise
agrees by construction, because the node noise comes from .noise of the same
core. The lock offset's shares differ more than the total: lag 0.43 % in the
model against 0.23 % in the cal bench, compression 0.34 against 0.35, clock
-0.72 against -0.76, half 0.44 against 0.44.

## The comparator's clocked input and the pairs' offsets (2026-12-24)

These runs were made with `signoff sim signoff/lawtune.toml model --corner C
--samples 0` on the extracted core, with the DAC, comparator and bias as
schematics. ip/lawtune_comp.spice was being redesigned with a preamplifier at
the time, uncommitted; all four runs used the same draft of it, which has since
changed again, so the comparator's figures below are of that draft.

| corner | model: coarse, code | model fc (MHz) | phi_comp (deg) | comp_input share (%) | offset sigma: comparator, Gm1, Gm2, whole (mV) | cal_err_pct | mean, 3 sigma (%) |
|---|---|---|---|---|---|---|---|
| tt | 0, 37 | 19.997 | +0.049 | -0.004 | 0.831, 0.500, 0.579, 0.969 | 0.86 | 0.10, 0.77 |
| ss_hot | 1, 40 | 20.107 | +0.438 | -0.041 | 0.831, 0.408, 0.473, 0.925 | 0.94 | 0.32, 0.78 |
| ss_cold | 0, 32 | 20.117 | -0.031 | +0.003 | 0.831, 0.500, 0.579, 0.969 | 1.23 | 0.45, 1.12 |
| ff_cold | 0, 13 | 20.142 | -0.348 | +0.028 | 0.831, 0.500, 0.579, 0.969 | 1.95 | 0.74, 1.45 |

Gm2's figure is its pair's; it reaches BP times 0.008 to 0.010, so the whole
offset is the comparator's and Gm1's. At ff_cold the pairs' offsets raise
cal_err_pct from 1.78 to 1.95 % and the comparator's share moves it by 0.05 %
(the model over the same record with each left out). ff_hot was not run then; the runs with the committed comparator follow below.

The earlier comparator (StrongARM inputs 24 x 2 um on BP) gives phi_comp =
-12.65 deg at ff_cold on the schematic, at (L, 10): the lock 0.99 % high at Q
11.1 (the same deck with that comparator swapped in, outside signoff). The lag
while clocked lowers fc during the search, so the search ends where fc with
the comparator idle is higher: the share is positive.

At tt the transistor calibration inside the bench failed after its simulation
(benches/cal.py was replaced while it ran; the run started from the earlier
file). Its files give (L, 38), 20.159 MHz (read with cal.py's fc_of from
ac_cal.dat); the model found (L, 37), 19.997 MHz: 0.80 % apart, one code, in
the same range. This comparison is not a bench figure.

With the comparator as committed and its sampling time counted (cal.aperture:
the comparator alone, notes/lock-offset-comparator-sampling.md), the model
bench at every corner on the extracted core (run M of notes/review.md,
2026-12-24) finds 0, 37 at tt, 1, 40 at ss_hot, 0, 32 at ss_cold, 0, 13 at
ff_cold and 0, 39 at ff_hot, each within one code of the cal bench and in the
same range; fc_agree_pct is 0.83 at tt; the comparator's share is +1.10 % at
tt (phi_comp -12.3 deg, almost all of it the sampling time), and the whole
offset sigma 1.00 mV.

The time step of the large-signal runs (1 ns at most, as in the cal bench's
search) makes BP's simulated phase at the tone lag about 1.4 deg more than with
0.05 ns at ff_cold on the schematic (-15.90 against -14.50 deg, idle), which
enters k_df; phi_comp moves less, -0.37 against -0.45 deg, because both runs
share the step.

## A design failure on the way

The first cut sampled BP at the clock path's delay plus the comparator's
decision delay (2.7 ns at tt), so the model locked 1.78 % low on average and
two codes below the transistors (fc_agree 1.95 %). The StrongARM samples on
its clock's rising edge and decides later, so the sampling instant is the
clock path's delay alone; the decision delay is now only held below the half
period before the SAR takes dec.

## Failures of the bench on the way

The first cut read the DAC by superposition of single cells in the core's
operating points and gridded the core every fourth code. The ops of the
extracted core fail gmin stepping at every setting and fall back to source
stepping or a transient, so the bench took 12 min at ff_cold, and at ss_cold
the single cells did not add up to the all-on current (2.3 units short), so
the interpolation moved fc by 1.6 % between a grid of every fourth and every
eighth code. The DAC is now read at every code on its own (its DNL stays
within -0.22 to +0.21 LSB at every corner), the core every eighth code with
gmin stepping skipped (the same operating points, reached sooner).

In the first CI run of the DAC fault, one seed at ss_cold read the grid 2.6
units beyond its end and the bench stopped with an error; signoff counts a
row with an error as not caught, although the other corners missed 3 % by far.
The straight ends now reach a quarter of the end's current, which covers a
pair's tail mismatch at four sigma.

## The grid where the core loses its common mode (2026-12-25)

Failure: with the temperature-tracking bias the core loses its common modes
at the top codes at ff_hot (notes/top-codes-ff-hot.md). The model bench's
record check stopped there (gin_b below 0 at range L, code 63), and under the
planted DAC fault (the 32-unit cell switched by code bit 4) the fault's run
stopped at ff_hot too, which signoff counts as a fault not caught, although
tt, ss_hot and ff_cold missed 3 % by far (22.0, 7.7, 4.3 %).

Fix: the bench chooses its grid codes by DAC current (0, 8, ..., 56, 63 on a
straight DAC; the currents a miswired DAC reaches where its codes bunch),
reads BP's and LP's common modes at each grid setting, and leaves out every
setting of as much current as the first whose common mode lies more than
100 mV from vcm. The model reads a trial above its grid's reach as fc above
the tone (the bit cleared): the grid ends where the current becomes too much
for the core, fc rises with the current up to there, and no working setting
lies above. A trial below the grid, or a found setting beyond it, is still
refused. A first version spaced the grid evenly in current (codes 31 and 39
instead of 32 and 40 on a straight DAC) and at ss_cold read a negative
input-noise factor at range H, code 39; the grid is back on the codes that
ran before for a straight DAC.

A later version recorded the least lost current and stopped the straight ends
below it; under the planted DAC fault it refused the found setting at ss_hot
(range L, code 63 at 76.6 units against a ceiling there) in .ci/run on a clean
clone of cf49dd2, and was taken back. The straight ends can therefore still
reach a quarter beyond the last kept setting, into currents the bench left out
(signoff/pending, top-codes-ff-hot).

## Run time

1000 seeds of one corner (plus the two forced offsets) take 0.89 to 1.30 s
on one thread (ss_hot's record from the extracted core in the run of .ci/run
on a clean clone of 0264b27, three runs of `run_seeds` with one BLAS thread,
2026-12-24, machine otherwise idle). The model bench took 1.5 to 3.2 min a corner
on the extracted core and 6.5 min at tt, where it runs the transistor
calibration too (the run above, five corners at once on eight cores; from its
run folders' file times). With the second large-signal run, the runs of
2026-12-24 took 2.5 to 4.3 min a corner and 8.3 min at tt, on a machine shared
with other runs.
