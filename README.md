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
             | - gin_b BP    |  C1            C2
             +--------------+   |
                                +--> bpp/bpn (next stage, 0.5 pF)
                                +--> StrongARM + SR latch --> dec
 clk --> clock buffer --+--> SAR (SystemVerilog, falling edge) --> code[5:0], half, cal_en, done
                        +--> clock gate (cal_en) --> comparator clock
 ibias (10 uA) --> bias --> 6-bit DAC + half-LSB cell --> one PMOS mirror --> tails of GmIn, Gm1, Gm2
```

| block | file | function |
|---|---|---|
| lawtune_core | ip/lawtune_core.spice | GmIn (two pairs into one load, the second half of the signal pair switched to the input midpoint during calibration), Gm1, Gm2, three continuous-time CMFBs, C1, C2, Cf |
| lawtune_dac | ip/lawtune_dac.spice | 6-bit binary current DAC, fixed part and half-LSB cell, one PMOS mirror to the three tail references |
| lawtune_comp | ip/lawtune_comp.spice | StrongARM latch with a NAND SR latch |
| lawtune_bias | ip/lawtune_bias.spice | mirror of the bench's 10 uA, CM reference (2/3 of vdd) |
| lawtune | ip/lawtune.spice | the whole IP: the blocks above, kit sky130_fd_sc_hd clock buffer, clock gate and drivers, the SAR through d_cosim |
| lawtune_sar | rtl/lawtune_sar.sv | MSB-first search, 8-sample majority per bit, dec taken on the falling clock edge, 164 cycles to done |

The calibration works as a phase detector. The bench's clock rises at the
rising zero crossing of a 200 mVpp 20 MHz reference tone, so BP sampled at
that edge is positive when fc is above 20 MHz. The SAR keeps each trial bit
when at least five of eight samples say fc is below 20 MHz. During the search
the DAC's half-LSB cell is off and GmIn's signal gain is halved, which keeps
the loop out of compression without moving any DC current; after done the
half cell turns on, so the code rounds to the nearest step, and the
comparator's clock stops.

## Results

All figures are from the schematic (no layout is drawn yet), from one
`signoff run signoff/lawtune.toml` made on 2026-12-23, cal bench unless the
row says otherwise. Corners are those of signoff/lawtune.limits.toml.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| fc after calibration (MHz) | 19.4 to 20.6 | 20.13 | **17.55** | 20.21 | 20.34 | 20.18 |
| fc before calibration, reset code (MHz) | reported | 19.55 | 15.10 | 20.55 | 26.92 | 19.20 |
| code found | | 36 | 63 | 30 | 8 | 40 |
| calibration time (us) | at most 10 | 8.18 | 8.18 | 8.18 | 8.18 | 8.18 |
| Q | 8 to 12 | 10.11 | 8.21 | 10.29 | 11.67 | 9.79 |
| gain at fc (dB) | -3 to 3 | 0.26 | -1.78 | 0.83 | 1.48 | -0.15 |
| input noise at fc (nV/rtHz) | at most 160 (stretch 120) | 145.6 | **171.8** | 115.4 | 129.6 | **171.9** |
| IM3, 2 x 25 mVpp (dBc) | at most -40 | -56.95 | -77.36 | -49.35 | -41.08 | -61.01 |
| power on vdd (mW) | at most 2.7, tt | 1.95 | | | | |
| CM loop phase margin, worst of BP and LP at codes 0 and 63 (deg, cmfb bench, two-pole fit of the closed-loop CM response) | at least 45 | 64.9 | 68.0 | 68.4 | 61.1 | 62.8 |
| free ring-down Q, worst of codes 0, 32, 63 (ring bench) | at most 30 | 10.7 | 9.9 | 10.4 | 11.8 | 10.9 |

fc after calibration with mismatch (8 fixed seeds at tt) spans 20.09 to
20.27 MHz. Figures in bold miss their limit and stand in signoff/pending,
with their causes in notes/tuning-range.md and notes/noise-hot.md. The noise
figure is from .noise with the code held. The model, the logic's own bench
and flow, and the core's layout are not built yet; their rows stand in
signoff/pending as well.

## Commands

Run the calibration at the typical corner and print its results:

    make cal

Build everything from source, run the unit tests and the whole sign-off:

    make test

`make gmid` writes the gm/ID tables (nfet_01v8 and pfet_01v8, L from 0.15 to
4 um, five corners) into build/gmid/. CI runs `.ci/run`, which installs what
the checks use, runs `make test` and prints signoff/pending.

## Layout of the repository

| path | contents |
|---|---|
| ip/ | the SPICE subcircuits |
| rtl/ | the SAR, its d_cosim wrapper and the library build |
| benches/ | ngspice decks and the calibration bench; lawtune_measure.py holds the measurements |
| gmid/ | the gm/ID sweep |
| signoff/ | the configuration, the locked limits copy and the open list |
| tests/ | unit tests; tests/cases/ inputs written here; tests/faults/ planted faults |
| notes/ | design failures with their causes and fixes, and the review table |
| doc/ | the design review of the plan |
