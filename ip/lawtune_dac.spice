* lawtune_dac: 6-bit binary current DAC with half cell and the tail mirror
* Every current source is a multiple of one 1 um x 4 um unit, drawn as one finger each, so a
* bit of 2^k units is one device of 2^k fingers; the switches scale with them.
.subckt lawtune_dac code0 code1 code2 code3 code4 code5 half boost_n ibdac itail_in itail1 itail2 vdd vss

* input diode: the bias's 15.7 uA in range L (16.8 uA in range H) at tt, 27 C over 20 units sets I_lsb
* near 0.78 uA; the bias moves it with temperature (range L 10.2 uA at -40 C, 20.4 uA at 85 C)
XMI ibdac ibdac vss vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38

* half cell: two units in series give 0.46 LSB (weak inversion, not 0.5)
XH1 cell_half ibdac stack_half vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 stack_half ibdac vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH3 sum half cell_half vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed part: 13 units, their switches held on
XFM cell_fix ibdac vss vss sky130_fd_pr__nfet_01v8 W=13 L=4 nf=13 ad=2.03 as=2.03 pd=18.06 ps=18.06 $ 0.75 uA a unit at gm/ID 12 (0.75 uA/um at L=4, tt table): Vdsat 0.1 V, sigma I 2.3 % a unit
XFS sum vdd cell_fix vss sky130_fd_pr__nfet_01v8 W=5.46 L=0.15 nf=13 ad=0.8526 as=0.8526 pd=9.94 ps=9.94 $ switch: Vgs 1.2 V or more, drop < 1 mV

* code0: 1 unit
XC0M cell0 ibdac vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0S sum code0 cell0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code1: 2 units
XC1M cell1 ibdac vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XC1S sum code1 cell1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84

* code2: 4 units
XC2M cell2 ibdac vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XC2S sum code2 cell2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26

* code3: 8 units
XC3M cell3 ibdac vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XC3S sum code3 cell3 vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1

* code4: 16 units
XC4M cell4 ibdac vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XC4S sum code4 cell4 vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78

* code5: 32 units
XC5M cell5 ibdac vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86
XC5S sum code5 cell5 vss sky130_fd_pr__nfet_01v8 W=13.44 L=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14

* PMOS diode: 14 units of 16 um, 2.4 uA a unit at the reset code, 0.15 uA/um: gm/ID near 14.7
* (tt table, L=2), so Vsg stays near 1.2 V and leaves the cells 0.5 V at ss, -40 C, 1.7 V
XMD sum sum vdd vdd sky130_fd_pr__pfet_01v8 W=224 L=2 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7

* outputs, in units of the diode's: itail1 20, itail2 15, itail_in 2
XMO1 itail1 sum vdd vdd sky130_fd_pr__pfet_01v8 W=320 L=2 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.18
XMO2 itail2 sum vdd vdd sky130_fd_pr__pfet_01v8 W=240 L=2 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.28
XMOI itail_in sum vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* start-up boost while the logic is in reset (boost_n low): GmIn's reference four times, so that
* GmIn's 13 pF load-gate node (XMPBI at 4.5 uA) slews four times faster and BP leaves vss
XSB boost_src boost_n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ on the source side: Vsg is the whole vddd, drop about 5 mV at the boost's current
XMOB itail_in sum boost_src vdd sky130_fd_pr__pfet_01v8 W=96 L=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ 6 units beside XMOI's 2: itail_in x4
.ends lawtune_dac
