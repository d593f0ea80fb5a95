* lawtune_bias: the DAC's reference, a constant-gm (beta-multiplier) current trimmed so that gm / C holds
* over temperature, and vcm at 2/3 of vdd
*
* With a fixed reference the lock code found at power-up drifts: gm of the loop pairs follows the
* mobility while C stays (fc +20 % at -40 C, -12 % at 85 C at a held setting). The beta multiplier
* holds gm of XN1 near 1 / R, so its current rises with temperature as the mobility falls; alone it
* rises too little, because res_high_po's body rises 0.514e-3 per degree. Copies subtracted at ibdac
* steepen it: the bench's constant 10 uA (XMSUBA in both ranges, XMSUB in range L only), and a
* current through a resistor from vdd (XMSV), which cancels the multiplier's own rise with vdd (the
* reference moves about -0.2 % a 0.1 V step at tt; the core's own +0.7 to 0.8 % of fc stays). The
* loop pairs ran at 2/3 of their density in range H when these trims were set, so each range has its own
* slope; with the quarter-size slices range H runs at 4/5, and the range-H trim no longer fits its law
* (drift 4.69 % at the slow corners, signoff/pending).
* Sizes were chosen by the design runs of notes/bias-drift.md. What is left is a bow of about 3 % in
* fc over -40 to 85 C at the fast and typical corners (the pairs, in moderate inversion, need a
* current that grows faster than linearly with temperature; this sum is linear in it).
* Resistors: res_high_po_0p35 gives about 995 ohm per um of body plus about 720 ohm of head at the typical
* corner, and 1096 ohm/um plus 790 ohm at the high resistor corner (operating points of the kit's model).
.subckt lawtune_bias ibias ibdac slice vcm vdd vss

* bench current: the constant part subtracted
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22 $ 10 uA, 0.625 uA a 0.5 um finger: the copies below are counts of its fingers
* start-up: while n1 sits low, st is high and XMS pulls p1 down, which turns XP1 and XP2 on and
* lifts n1; XN1's 0.8 V on XSU1's gate then holds st near 10 mV and XMS off. A switch from p1 to n1
* was tried first and left the multiplier at a few nA (notes/bias-startup.md).
XSU2 st vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, always on: 0.5 uA
XSU1 st n1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks far more than 0.5 uA once n1 is up
XMS p1 st vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up pull-down, off (fA) while running

* beta multiplier, 7.2 uA a branch at tt, 27 C (5.3 at -40 C, 8.8 at 85 C)
XN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L=8: strong inversion without velocity saturation, so the current follows 1 / (mobility R^2)
XN2 p1 n1 rs vss sky130_fd_pr__nfet_01v8 W=20 L=8 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ K = 4: gm of XN1 = 1 / R in the square law; 5 um fingers as XN1
XR rs vss vss sky130_fd_pr__res_high_po_0p35 l=17 $ about 17.9 kohm at tt (15.8 to 19.7 over the resistor corners): 0.13 V at 7.2 uA
XP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ Vsg about 1.12 V at tt, 27 C: XN2's drain stays 0.4 V or more above its source at 1.7 V
XP2 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1:1 with XP1

* output in range L (slice low): 2.75 + 0.19 copies of the branch less three subtracted currents, 15.7 uA
* into the DAC at tt, 27 C (10.2 at -40 C, 20.4 at 85 C). In
* range H the slices ran the loop pairs at 2/3 of the density (4/5 with the quarter slices), nearer weak
* inversion, where gm needs a current that rises less with temperature: XP3B and most of the constant part are switched out,
* 16.8 uA at tt, 27 C (11.6 at -40 C, 21.3 at 85 C).
XP3A ibdac p1 vdd vdd sky130_fd_pr__pfet_01v8 W=88 L=2 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ 2.75 copies, both ranges; 8 um fingers as XP1
XP3B ibdac p1 sl vdd sky130_fd_pr__pfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 0.19 copy, range L only: a trim, not a matched finger
XSL sl slice vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on in range L: Vsg is vdd, a few mV at 1.4 uA
XMSUBA ibdac ibias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of XM1's 16 fingers, 0.63 uA, both ranges: the range H law's slope
XSS ibdac slice_n ssub vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in range L, Vgs about 1.1 V
XMSUB ssub ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ four of XM1's fingers, 2.5 uA, range L only: steepens range L's rise with temperature
XIP slice_n slice vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter for XSS's gate
XIN slice_n slice vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRV vdd nv vss sky130_fd_pr__res_high_po_0p35 l=200 $ about 200 kohm at tt: 4.8 uA at 1.8 V, 10 % more a 0.1 V step
XNV nv nv vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ diode for XRV's current, two 1 um fingers
XMSV ibdac nv vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of XNV's two fingers: 2.4 uA, rising with vdd against the multiplier's rise

* vcm = 2/3 vdd, six equal units of about 81 kohm at tt (483 kohm in all, 3.7 uA at 1.8 V): the loads'
* headroom sets Q at the hot corners, the tails keep more than 80 mV at the found setting
XR1 vdd upper vss sky130_fd_pr__res_high_po_0p35 l=80 $ about 81 kohm at tt (71 to 89 over the resistor corners)
XR2 upper vcm vss sky130_fd_pr__res_high_po_0p35 l=80
XR3 vcm lower_1 vss sky130_fd_pr__res_high_po_0p35 l=80
XR4 lower_1 lower_2 vss sky130_fd_pr__res_high_po_0p35 l=80
XR5 lower_2 lower_3 vss sky130_fd_pr__res_high_po_0p35 l=80
XR6 lower_3 vss vss sky130_fd_pr__res_high_po_0p35 l=80
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF against the 107 kohm source (161 kohm above, 322 below at tt): 0.19 us, filters supply and kickback
.ends lawtune_bias
