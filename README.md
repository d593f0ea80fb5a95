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
                        +--> five delay gates --> clock gate (cal_en) --> comparator clock
 ibias (10 uA) --> bias --> 6-bit DAC + half-LSB cell --> one PMOS mirror --> tails of GmIn, Gm1, Gm2
 rst_n --> buffer --> boost_n: GmIn's reference x4 while in reset (start-up)
```

The drawn core (layout/lawtune_core.png, drawn by layout/lawtune_core.py,
350.0 x 217.0 um, 0.0757 mm2 by signoff's measure): C1 and C2 as two rows of ten 30 x 30 um MIM units
with the P and N sides on common centroids, above six rows of devices (PMOS
loads and CMFBs, then the NMOS pairs with their slices, GmIn's tails and the
CMFB quads, then Gm1's and Gm2's tails), every matched group with a dummy
finger at both ends of its diffusion.

![lawtune_core layout](layout/lawtune_core.png)

| block | file | function |
|---|---|---|
| lawtune_core | ip/lawtune_core.spice | GmIn (two pairs into one load, the second half of the signal pair switched to the input midpoint during calibration), Gm1, Gm2, three continuous-time CMFBs, C1, C2, Cf; a slice beside every input pair that the coarse bit switches into the pair's tail |
| lawtune_dac | ip/lawtune_dac.spice | 6-bit binary current DAC of 1 um x 4 um units (13 fixed), half-LSB cell, one PMOS mirror to the three tail references; while boost_n is low (rst_n low) GmIn's reference is four times its value, the start-up path |
| lawtune_comp | ip/lawtune_comp.spice | continuous-time preamplifier switched by en (cal_en), with a gate-load trim that keeps BP's load the same with en low, in front of a StrongARM latch with a NAND SR latch |
| lawtune_bias | ip/lawtune_bias.spice | the DAC's reference: a constant-gm beta multiplier with its start-up, less copies of the bench's 10 uA (per coarse range) and of a supply-dependent current, so that fc drifts less over temperature after one calibration (drift under Results); CM reference (2/3 of vdd) |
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
1.7 ns before its clock's edge (its preamplifier's lag), so five kit delay
gates bring its clock about 3.4 ns after the tone's crossing at tt (2.4 to
3.4 ns over the corners, row clock_delay); that offsets the comparator's
early sample, the input path's lag, the loop's compression and the half cell
(the cal bench prints each share of the lock offset). The benches simulate
the top level's kit cells as laid out: `make kitcells` (layout/kit_cells.py)
extracts the kit's own layouts of the six cells used with Magic, with their
junctions and capacitance, and the gate count is set on that extraction.

At power-up the DAC runs GmIn at four times its current while rst_n is low,
so that every bias node of the core settles within about 1.7 us; rst_n may be
released 2 us after the supplies and ibias are good (doc/datasheet.md), and
the start-up bench reads the core at the coarse vote's eight sampling edges
against the vote's setting held and settled.

## Results

All figures below come from the sign-off run of `.ci/run` on a clean clone of
62b131e with an empty HOME and ../shared beside it, made on 2026-12-26
(40 min 20 s on this machine's 8 cores, no other simulation running; that of
afee926, whose decks differ only in comment lines, printed the same figures in
82 min 51 s the same day): the sign-off of
signoff/lawtune.toml (SIGNOFF OPEN on its own rows drift, im3_found and
im3_ranges, which stand in signoff/pending; its five planted faults caught)
and of signoff/lawtune_core.toml (SIGNOFF PASS, its planted LVS fault
caught). The transistor rows ran on the **extracted** core (drawn by
layout/lawtune_core.py, extracted by Magic) with the DAC, comparator and bias
as schematics and the top level's kit cells as laid out (layout/kit_cells.py);
signoff labels these rows "met on the schematic" because those three blocks
are not drawn. core_q is the core alone, extracted, from its own bench. The
table was printed by `python3 doc/plots.py BUILD_SIGNOFF --table` from the
run's values.csv files; corners are those of signoff/lawtune.limits.toml.
The run is over the 30 minutes that CI is to take (signoff/pending, ci-time).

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

The calibration found (coarse bit, code): tt 1, 20; ss_hot 1, 44; ss_cold 1,
40; ff_cold 0, 16; ff_hot 0, 14 (the model the same range and at most one
code apart). tt's lock sits at the coarse vote's held code, so a part at tt
takes either range: six of the eight mismatch samples at tt take range H
(codes 20 to 22) and two range L (code 31). Power at tt is 1.83 mW in range H
(code 20; 1.83 to 1.86 mW for the six samples there) and 2.29 and 2.34 mW in
range L (the two samples at code 31); ss_hot draws 2.97 mW at (H, 44). At
ff_hot the five mismatch samples end at 19.66 to 19.82 MHz (codes 13 to 15,
range L). The comparator's clock comes 3.36 ns after the clk pin at tt and
2.42 to 3.36 ns over the corners (row clock_delay, the model bench's clock
deck with the kit cells as laid out).

IM3 at the found setting meets the specification's -40 dBc at every corner
and misses the project's -46 dBc at ss_cold (-44.02 dBc, range H) and
ff_cold (-45.15, range L); at ff_cold's range-H lock, which a part of that
process does not take, it reads -39.74 dBc (im3_ranges). The ranking of the
shares, the candidates, their costs and the three recorded attempts are in
notes/im3-ranking.md; the crossings' figures in notes/crossings.md.

Gm1's and Gm2's tails are three times as wide as before and their fixed
loads at L = 4: at ff_hot's highest setting the core's common-mode
equilibrium was a latch through tails in triode
(notes/cm-top-codes-unstable.md); the cmfb bench now reads 86.9 and 87.7 deg
there. The drift row is missed at every corner (2.27 % at tt, 4.69 % at the
slow corners, up to 4.41 % at the fast ones, against 2 %): the bias's
per-range trim was set for the old range-H density, and the reference is the
temperature-bias work's. The lock offset's systematic shares miss their
+-0.5 % target at ss_cold (+0.79 %) and ff_cold (+1.26 %). Range H's locks
sit near the top of the codes a calibration ends on at the hot slow end
((H, 44) at ss_hot, (H, 52) at ff with high R and C at 85 C, notes/crossings.md). Each of these
stands in signoff/pending with its figures. The core's area is 350.0 x 217.0
um, 0.0757 mm2 (75662 um2, signoff's figure; DRC clean in the kit's KLayout deck and in Magic, LVS matched
by netgen). The runs behind these figures are in notes/review.md.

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
`make test` draws it before the sign-off, which extracts it. `make kitcells`
(part of `make all`) writes build/kitcells/sky130_fd_sc_hd_laid_out.spice,
the kit cells that the top level and the benches use, extracted by Magic
from the kit's own layouts; the cal, start-up and model benches include it.

`make gmid` writes the gm/ID tables (nfet_01v8 and pfet_01v8, L from 0.15 to
4 um, five corners) into build/gmid/. CI runs `.ci/run`, which installs what
the checks use, prints signoff/pending and runs `make test` (the drawn core's
sign-off, then the whole circuit's, whose verdict ends the output). Other benches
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

The comparator clock's delay for several delay-gate counts, with the kit's
cell netlists and with the cells as laid out (notes/clock-path-kit-cells.md):

    python3 benches/clock_gates.py --config build/clock_gates
    signoff sim build/clock_gates/lawtune.toml clock_gates --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0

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
| layout/ | the drawn core: its gdstk script and its picture (the GDS is built, never committed); the kit cells' extraction |
| rtl/ | the SAR, its d_cosim wrapper and the library build |
| flow/ | the SAR's configuration and constraints for the stock OpenROAD flow, and the flow bench |
| benches/ | ngspice decks, the calibration, model and logic benches (benches/logic/); lawtune_measure.py holds the measurements |
| model/ | the model of errors and noise |
| gmid/ | the gm/ID sweep |
| signoff/ | the configuration, the locked limits copy and the open list |
| tests/ | unit tests; tests/cases/ inputs written here; tests/faults/ planted faults |
| notes/ | design failures with their causes and fixes, and the review table |
| doc/ | the datasheet with its curves and their plot script, and the design review of the plan |
