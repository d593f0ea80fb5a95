# Comparator: preamplifier in front of the StrongARM

The comparator's clocked input used to sit straight on BP, and its gate
capacitance switched between reset and evaluation at 20 MHz. During the
search that lowered BP's centre frequency by about 0.8 % at tt, so the
calibration locked about 0.8 % high once the clock stopped. The StrongARM now sits behind a continuous-time
preamplifier, so BP sees an unclocked load, and a gate-load trim keeps that
load the same when the preamplifier is switched off after calibration.

## Design

| port | function |
|---|---|
| clk | latch clock, rising edge samples |
| en | high (vddd level, from a kit buffer) only while the calibration runs |
| inp, inn | BP outputs, common mode vcm = 2/3 vdd |
| dec, decb | decision, held by the NAND SR latch |
| vdd, vss | supply |

The preamplifier is an NMOS pair of 12 um x 4 um (48 um2 a device, 0.69 mV
of offset sigma) with 47 kohm res_high_po_0p69 loads. Its tail is a
res_high_po_0p35 resistor switched by en, so the current follows vcm - Vgs
(about 14 uA at tt, 9 uA at ss_cold) and is zero with en low. No bias port
is needed. The gain is 4.5 at tt and the pole is near 90 MHz. The output
common mode, about vdd - 0.33 V, suits the latch's NMOS pair.

With en low the pair's channels vanish and BP would lose about 2/3 W L Cox a
side (near 0.27 pF against about 9 pF on each BP node). Two 7.5 um x 4 um NMOS
channels, gate on the input and source and drain on en, are inverted exactly
when en is low, so they put that capacitance back. Both are the same oxide,
so the trim holds over process and temperature (see the shares below).

The StrongARM keeps the old topology with a 4 um x 1 um pair (2.4 mV sigma,
0.5 mV at the input over the gain), the starved W=1 L=0.5 tail and the
buffered NAND SR latch.

## Figures (schematic, 2026-12-24)

Share of the lock offset: BP's phase at 20 MHz against the tone with clk and
en low, minus its phase with the comparator clocked at the tone's rising
crossing and en high, over 2 Q, at a held setting in calibration mode (a lag
while clocked locks high). The signs below were corrected after the run; the
magnitudes are as measured. This is BP's load alone: where the comparator
samples (1.4 to 2.1 ns before its clock's edge) is counted by the cal bench,
notes/lock-offset-comparator-sampling.md.

| corner | setting | fc idle (MHz) | Q | share (% of fc) | comparator power running / idle (uW) |
|---|---|---|---|---|---|
| tt | H, 16 | 20.19 | 10.86 | +0.002 | 31.3 / 0.0024 |
| ss_cold | H, 15 | 20.06 | 10.79 | +0.023 | 22.3 / 0.0004 |
| ff_cold | L, 11 | 20.34 | 11.16 | +0.045 | 42.1 / 0.0005 |

The settings were picked within 11 deg of lock. Away from lock the phase
moves less per percent of fc (by cos^2 of the phase), so a share read there
is too small: the same design at ss_cold (H, 17), 34 deg off, read +0.017 %.

benches/comp.sp (standalone, en from a kit buffer, inputs at 2/3 vdd through
1 kohm):

| figure | tt | ss_cold |
|---|---|---|
| clock to dec at 0.5 mV (ns) | 2.35 | 1.83 |
| clock to dec at 1 mV (ns) | 1.95 | 1.61 |
| power clocked, en high (uW) | 31.6 | 22.7 |
| power with toggling decisions (uW) | 32.2 | 23.6 |
| supply current, clk and en low (nA) | 1.35 | 0.07 |
| preamplifier gain | 4.47 | 4.73 |
| preamplifier lag at 20 MHz (deg, ns) | 12.3, 1.71 | 13.5, 1.88 |
| kickback on one input, common mode (mV) | 10.2 | 7.0 |
| kickback, differential (mV) | 0.21 | 0.14 |

Offset sigma over 30 fixed seeds with the kit's mismatch: 0.94 mV at tt
(mean -0.015 mV), 0.86 mV at ss_cold (mean -0.040 mV) and 0.88 mV at
ff_cold (mean -0.005 mV). By estimate from the kit's mismatch
coefficients, the pair gives 0.69 mV of it, the loads about 0.25 mV and the
latch about 0.5 mV.

The power at ff_cold (42 uW) is above the 30 uW of the architecture's table
and within 45 uW. The preamplifier takes most of it, and its tail current
rises with vcm - Vgs at the fast cold corner.

## The preamplifier's lag is a new share

The decision reads the preamplifier's output, which lags BP by about 1.7 ns
at 20 MHz, so the comparator samples BP that much early. An early sample
locks high: about +1.0 % at tt (12.3 deg over 2 Q) and +1.1 % at ss_cold.
It is a steady share, not a load change. The clock's delay gates can take
it up, or the budget can carry it. The old comparator had no such lag.

## Commands

Run folders of the resonator at a held setting (the optable deck itself is
not needed, only its run.sp header and cells.spice):

    signoff sim signoff/lawtune.toml optable --corner tt --schematic --samples 0 --at slice=1 --at code=16
    cp -r build/signoff/lawtune.sim.optable/spec/optable/tt_code_16.0_slice_1.0 build/comp_design/run_tt_16
    python3 benches/comp_share.py build/comp_design/run_tt_16 build/comp_share/tt

and the same with `--corner ss_cold --at slice=1 --at code=15` and
`--corner ff_cold --at slice=0 --at code=11`. Then

    sh benches/corner.sh comp tt
    sh benches/corner.sh comp ss_cold
    sh benches/comp_offset_mc.sh 30 tt
    sh benches/comp_offset_mc.sh 30 ss_cold
    sh benches/comp_offset_mc.sh 30 ff_cold
