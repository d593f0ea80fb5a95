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
| sampling delay | the clock path of ip/lawtune.spice (buffer, two delay gates, clock gate) into the comparator |
| compression (k_df) | BP's phase at 20 MHz in calibration mode at the tone's amplitude against its .ac phase, at the setting that the model finds without it |

The sigmas are not drawn from block runs. signoff turns the kit's mismatch
models on only for a row's samples, and the model rows have none, so the bench
takes the kit's threshold matching constants (models_global.spice, 3.356 mV um
for nfet_01v8, 5.856 mV um for pfet_01v8) with the gm/ID of each device from
the block runs: the DAC unit (1 x 4 um, about 1.9 % at tt), the tail mirrors
of each pair (about 1 % for Gm1 and Gm2, 3 % for GmIn) and the comparator's
input pair with its latch pair's share (0.83 mV; these from the model bench's
record.json at tt in the run of .ci/run on a clean clone of 0264b27). The comparator's Monte Carlo
design runs (notes/review.md) give 0.836 to 0.864 mV at tt, ss_cold and
ff_cold. This stands in signoff/pending.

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
20.132 MHz: fc_agree_pct is 0.50. The settings differ because tt sits at the
coarse vote's boundary on the extracted core (README), where range L at code
36 and range H at code 18 are both near 20 MHz; the model's vote at code 20 of
range H reads fc above 20 MHz and the transistors' below. The design review's
test that both find the same code is therefore not met at tt on the extracted
core. On the schematic (`signoff sim signoff/lawtune.toml model --corner tt
--schematic`, 2026-12-24, the tree of this note) both found coarse 0 and code
30: 20.045 against 20.044 MHz (fc_agree_pct 0.003), Q 9.941 against 9.932,
gain -0.296 against -0.298 dB, noise 129.05 against 129.06 nV/rtHz. The noise
agrees by construction, because the node noise comes from .noise of the same
core. The lock offset's shares differ more than the total: lag 0.43 % in the
model against 0.23 % in the cal bench, compression 0.34 against 0.35, clock
-0.72 against -0.76, half 0.44 against 0.44.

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

## Run time

1000 seeds of one corner (plus the two forced offsets) take 0.89 to 1.30 s
on one thread (ss_hot's record from the extracted core in the run of .ci/run
on a clean clone of 0264b27, three runs of `run_seeds` with one BLAS thread,
2026-12-24, machine otherwise idle). The model bench took 1.5 to 3.2 min a corner
on the extracted core and 6.5 min at tt, where it runs the transistor
calibration too (the run above, five corners at once on eight cores; from its
run folders' file times).
