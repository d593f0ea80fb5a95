# lawtune

lawtune is a self-calibrating 20 MHz Gm-C bandpass biquad for the IF strip of
a low-power SKY130 receiver. At start-up a successive-approximation search
sets one tail-current DAC that tunes all three transconductors, so the centre
frequency lands within 3 % of 20 MHz at a Q near 10 and unity gain, over 1.7
to 1.9 V and -40 to 85 C. Everything analog is hand-written SPICE on
sky130_fd_pr nfet_01v8, pfet_01v8 and cap_mim_m3_1; the search is
SystemVerilog, co-simulated in ngspice through d_cosim and Verilator.

The project is signed off with the `signoff` command, which this project
needs installed. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item stands in
signoff/pending.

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
                        +--> eight delay gates --> clock gate (cal_en) --> comparator clock
 ibias (10 uA) --> bias --> 6-bit DAC + half-LSB cell --> one PMOS mirror --> tails of GmIn, Gm1, Gm2
 rst_n --> buffer --> boost_n: GmIn's reference x4 while in reset (start-up)
```

The drawn core (layout/lawtune_core.png, drawn by layout/lawtune_core.py,
350 x 214 um, 0.0745 mm2): C1 and C2 as two rows of ten 30 x 30 um MIM units
with the P and N sides on common centroids, above five rows of devices (PMOS
loads and CMFBs, then the NMOS pairs with their slices, then the tails).

![lawtune_core layout](layout/lawtune_core.png)

| block | file | function |
|---|---|---|
| lawtune_core | ip/lawtune_core.spice | GmIn (two pairs into one load, the second half of the signal pair switched to the input midpoint during calibration), Gm1, Gm2, three continuous-time CMFBs, C1, C2, Cf; a slice beside every input pair that the coarse bit switches into the pair's tail |
| lawtune_dac | ip/lawtune_dac.spice | 6-bit binary current DAC of 1 um x 4 um units (13 fixed), half-LSB cell, one PMOS mirror to the three tail references; while boost_n is low (rst_n low) GmIn's reference is four times its value, the start-up path |
| lawtune_comp | ip/lawtune_comp.spice | continuous-time preamplifier switched by en (cal_en), with a gate-load trim that keeps BP's load the same with en low, in front of a StrongARM latch with a NAND SR latch |
| lawtune_bias | ip/lawtune_bias.spice | the DAC's reference: a constant-gm beta multiplier with its start-up, less copies of the bench's 10 uA (per coarse range) and of a supply-dependent current, so that fc holds over temperature after one calibration; CM reference (2/3 of vdd) |
| lawtune | ip/lawtune.spice | the whole IP: the blocks above, kit sky130_fd_sc_hd clock buffer, delay gates, clock gate and drivers, the SAR through d_cosim |
| lawtune_sar | rtl/lawtune_sar.sv | the coarse bit voted first at code 20, then the six code bits MSB first, 8-sample majority per bit, dec taken on the falling clock edge, 188 cycles to done |

The calibration works as a phase detector. The bench's clock rises at the
rising zero crossing of a 200 mVpp 20 MHz reference tone, so BP sampled at
that edge is positive when fc is above 20 MHz. The SAR first votes the coarse
bit with the code held at 20: range H (the slices on, used at the slow and hot
end) is kept when at least five of eight samples say fc is below 20 MHz. It
then searches the code in the chosen range, keeping each trial bit on the same
vote. During the search the DAC's half-LSB cell is off and GmIn's signal gain
is halved, which keeps the loop out of compression without moving any DC
current; after done the half cell turns on, so the code rounds to the nearest
step, and the comparator's clock stops. The comparator samples BP about
1.7 ns before its clock's edge (its preamplifier's lag), so eight kit delay
gates bring its clock about 3.3 ns after the tone's crossing at tt; that
offsets the comparator's early sample, the input path's lag, the loop's
compression and the half cell (the cal bench prints each share of the lock
offset).

At power-up the DAC runs GmIn at four times its current while rst_n is low,
so that every bias node of the core settles within about 1.7 us; rst_n may be
released 2 us after the supplies and ibias are good (doc/datasheet.md), and
the start-up bench reads the core at the coarse vote's first sample.

## Results

All figures below come from the run of `.ci/run` on a clean clone of 599530d with an empty HOME, made
on 2026-12-25 (26 min 15 s on this machine's 8 cores, rc 0); the core row comes from the run on a clean clone of cf49dd2 (the core bench back on every setting's .ac; notes/review.md): the sign-off of
signoff/lawtune.toml (SIGNOFF OPEN: the drift row stands in signoff/pending),
whose cal, startup, drift, model, cmfb and ring benches run on the
**extracted** core (drawn by layout/lawtune_core.py, extracted by Magic) with
the DAC, comparator and bias as schematics, and of signoff/lawtune_core.toml
(SIGNOFF OPEN, core_q below). signoff labels these rows "met on the
schematic" because those three blocks are not drawn. Cal bench unless the row
says otherwise; corners are those of signoff/lawtune.limits.toml.
doc/datasheet.md holds the same run's table of every row and its curves.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| coarse setting and code found |  | 0, 34 | 1, 31 | 1, 32 | 0, 16 | 0, 15 |
| fc after calibration (MHz) | 19.4 to 20.6 | 19.87 | 19.89 | 20.14 | 19.96 | 19.87 |
| fc before calibration, reset setting (MHz) | reported | 24.91 | 20.09 | 20.14 | 31.09 | 29.82 |
| calibration time from the release of rst_n (us) | at most 10 | 9.376 | 9.376 | 9.376 | 9.376 | 9.376 |
| Q | 8 to 12 | 9.75 | 9.37 | 10.65 | 10.79 | 9.39 |
| gain at fc (dB) | -3 to 3 | -0.40 | -0.29 | -0.81 | -0.89 | -0.36 |
| input noise at fc (nV/rtHz, .noise with the setting held) | at most 160 (stretch 120) | 124.5 | 119.8 | 110.8 | 129.7 | 138.2 |
| IM3, 2 x 25 mVpp (dBc) | at most -40 | -56.8 | -53.8 | -42.2 | -46.5 | -59.3 |
| power on vdd (mW) | at most 2.7, tt | 2.36 |  |  |  |  |
| start-up: BP's and LP's CM against vcm at the coarse vote's first sample, the worse (mV, startup bench) | at most 20 (own row) | 12.6 | 16.7 | 3.2 | 10.0 | 16.0 |
| start-up: BP's tone against its settled amplitude there (%, startup bench) | at most 5 (own row) | 0.015 | 0.068 | 0.119 | 0.043 | 0.005 |
| start-up: the bias's output, the DAC's reference, against its settled value there (%, startup bench) | at most 1 (own row) | 0.002 | 0.001 | 0.003 | 0.002 | 0.000 |
| coarse vote: BP at its first of eight samples / the same setting settled (mV) |  | 21.61 / 21.64 | -14.07 / -14.05 | -8.99 / -8.97 | 6.29 / 6.29 | 8.61 / 8.60 |
| systematic shares of the lock offset, summed (%) | target +-0.5 | -0.09 | +0.30 | +1.05 | +1.18 | -0.10 |
| CM loop phase margin, worst of BP and LP at the lowest and highest settings (deg, cmfb bench, two-pole fit) | at least 45 | 73.7 | 75.5 | 77.7 | 71.1 | 72.3 |
| free ring-down Q, worst of five settings (ring bench) | at most 30 | 11.00 | 10.41 | 11.14 | 11.90 | 10.81 |
| drift: worst change of fc over -40 to 85 C at the setting found at -40, 27 or 85 C (%, drift bench) | at most 2 (own row) | 3.82 | 2.04 | 2.04 | 4.07 | 3.88 |
| drift: change of fc for a 0.1 V supply step within 1.7 to 1.9 V (%, drift bench) | at most 1 (own row) | 0.74 | 0.62 | 0.63 | 0.65 | 0.81 |
| core alone: Q at the code nearest 20 MHz in the range the coarse vote picks (core bench, lawtune_core.toml) | 8 to 12 | 9.74 | 9.33 | 10.65 | 10.79 | **1.23** |
| model: coarse setting and code found |  | 0, 34 | 1, 32 | 1, 33 | 0, 16 | 0, 15 |
| model: worst calibrated fc error, 1000 seeds and +-3 sigma offsets (%) | at most 3 | 0.90 | 1.32 | 2.09 | 1.76 | 1.15 |
| model against the transistors' calibrated fc (%) | at most 1.5, tt | 0.00 |  |  |  |  |

The bias now holds fc over temperature after the calibration with a
constant-gm reference (notes/bias-drift.md): the drift row, at most 2 %, is
missed at every corner (2.04 % at the slow corners, 3.82 % at tt, up to
4.07 % at the fast ones, against about 25 to 31 % with the fixed reference of
before) and stands in signoff/pending with its three attempts; the supply-step
row is met. fc after calibration with mismatch (8 fixed seeds at tt, extracted
core, the calibration and its found setting's .ac alone) spans 19.80 to 19.99
MHz. Every corner takes the range that its settled reading of the coarse
vote's setting gives: the vote reads a settled core. The cold corners' IM3
(-42.2 dBc at ss_cold, now in range H, and -46.5 dBc at ff_cold) is the row
with the least margin. Power at tt is 2.36 mW in range L at code 34. The lock
offset's shares miss their +-0.5 % target at ss_cold and ff_cold (+1.05 and
+1.18 %, signoff/pending). At ff_hot the reference is highest and the core
loses its common modes at the top codes (above about code 40 of range L), which
no search reaches (notes/top-codes-ff-hot.md, signoff/pending). The core row
is met at every corner but stands in signoff/pending, because its bench uses
the undrawn DAC, comparator and bias; at ff_hot it misses, because the code
nearest 20 MHz there is a lost top code ((L, 60), 20.06 MHz, Q 1.23), not the
calibration's (L, 15). The core's area is 350 x 214 um,
0.0745 mm2 (DRC clean in the kit's KLayout deck and in Magic, LVS matched by
netgen). The runs behind these figures are in notes/review.md.

The model (model/lawtune_model.py, notes/model.md) takes its parameters from
block runs at the corner in the model bench: the core's port admittances and
node noise at both coarse settings (on a grid of codes spaced in DAC current,
without the settings where the core has lost its common mode), the DAC at
every code, the clock path and the comparator (its load on BP while clocked
and where it samples), and the loop's compression at the tone; its offset
draws add Gm1's and Gm2's input offsets to the comparator's. It finds the
transistors' setting at tt, ff_cold and ff_hot and one code higher at ss_hot
and ss_cold. Its mismatch sigmas come from the kit's matching constants, not
from block runs, because signoff turns mismatch on only for a row's samples;
this stands in signoff/pending as a tool item.

The logic rows, from the logic and flow benches of the same run (no corners: the logic simulation is the same at every corner, and
the flow reads its own slow and fast Liberty):

| figure | limit | result |
|---|---|---|
| SAR self-checking bench in Verilator around a behavioural resonator and comparator: failed checks (241 targets across the coarse boundary, found codes 12 to 50; both sides of the boundary; dec stuck at 0 and at 1; ties; reset mid-search) | 0 | 0 |
| Icarus reset test: unknown output bits after reset and through a search | 0 | 0 |
| stock OpenROAD flow on sky130hd: routing and antenna violations | 0 | 0 |
| worst setup slack, ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, 5 % derate (ns) | at least 0 | 6.35 (slow) |
| worst hold slack, same corners and derate (ns) | at least 0 | 0.32 (fast) |

The flow constrains dec to arrive 12 ns after the clock's rising edge (the
comparator's clock comes 2.4 to 3.4 ns after the clk pin, and it decides in
2.35 ns at tt and 1.83 ns at ss_cold at 0.5 mV, notes/comp-preamp.md); the SAR
takes it on the falling edge.

## Commands

Run the calibration at the typical corner and print its results:

    make cal

Build everything from source, run the unit tests and the whole sign-off:

    make test

`make layout` writes the drawn core to build/gds/lawtune_core.gds (never
committed) and `make layout-png` renders layout/lawtune_core.png from it;
`make test` draws it before the sign-off, which extracts it.

`make gmid` writes the gm/ID tables (nfet_01v8 and pfet_01v8, L from 0.15 to
4 um, five corners) into build/gmid/. CI runs `.ci/run`, which installs what
the checks use, runs `make test` and prints signoff/pending. Other benches
run one at a time at any corner, for example

    signoff sim signoff/lawtune.toml sweep --corner ss_hot
    signoff sim signoff/lawtune.toml startup --corner ss_cold
    signoff sim signoff/lawtune.toml optable --corner ss_hot --at slice=1 --at code=32
    signoff sim signoff/lawtune.toml logic flow
    signoff sim signoff/lawtune.toml model --corner ff_cold

The design runs made once, outside CI, are in notes/review.md with their
commands; for example the CM loops broken at their CMFB sense gates (design
review L7), on a cmfb run folder of the schematic:

    signoff sim signoff/lawtune.toml cmfb --schematic --corner tt --samples 0
    python3 benches/cmfb_break.py build/signoff/lawtune.sim.cmfb/spec/cmfb/tt build/cmfb_break/tt

and each device's share of the output noise at a setting (design review L2),
on an optable run folder of the schematic:

    signoff sim signoff/lawtune.toml optable --schematic --corner ff_hot --at slice=0 --at code=31
    python3 benches/noise_rank.py build/signoff/lawtune.sim.optable/spec/optable/ff_hot_code_31.0_slice_0.0 build/noise_rank/ff_hot

The model bench leaves its record in its run folder, and the model runs on it
alone:

    python3 model/lawtune_model.py build/signoff/lawtune.sim.model/spec/model/ff_cold/record.json

doc/plots.py draws the datasheet's curves from the run folders of a whole
sign-off run, and the tuning curves from a sweep run at the five corners (it
needs matplotlib, which CI does not install):

    python3 -m pip install matplotlib
    signoff sim signoff/lawtune.toml sweep --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 5
    python3 doc/plots.py build/signoff

## Layout of the repository

| path | contents |
|---|---|
| ip/ | the SPICE subcircuits |
| layout/ | the drawn core: its gdstk script and its picture (the GDS is built, never committed) |
| rtl/ | the SAR, its d_cosim wrapper and the library build |
| flow/ | the SAR's configuration and constraints for the stock OpenROAD flow, and the flow bench |
| benches/ | ngspice decks, the calibration, model and logic benches (benches/logic/); lawtune_measure.py holds the measurements |
| model/ | the model of errors and noise |
| gmid/ | the gm/ID sweep |
| signoff/ | the configuration, the locked limits copy and the open list |
| tests/ | unit tests; tests/cases/ inputs written here; tests/faults/ planted faults |
| notes/ | design failures with their causes and fixes, and the review table |
| doc/ | the datasheet with its curves and their plot script, and the design review of the plan |
