* lawtune_bias: the DAC's reference, a constant-gm (beta-multiplier) current trimmed so that gm / C holds
* over temperature, and vcm at 2/3 of vdd
*
* With a fixed reference the lock code found at power-up drifts: gm of the loop pairs follows the
* mobility while C stays (fc +20 % at -40 C, -12 % at 85 C at a held setting). The beta multiplier
* holds gm of XN1 near 1 / R, so its current rises with temperature as the mobility falls; alone it
* rises too little, because res_high_po's body rises 0.514e-3 per degree. Copies subtracted at ibdac
* steepen it: the bench's constant 10 uA (XMSUBA in both ranges, XMSUB in range L only), and a
* current through a resistor from vdd (XMSV), which also cancels most of the core's own rise of fc
* with vdd. The loop pairs run at 2/3 of their density in range H, so each range has its own slope.
* Sizes were chosen by the design runs of notes/bias-drift.md. What is left is a bow of about 3 % in
* fc over -40 to 85 C at the fast and typical corners (the pairs, in moderate inversion, need a
* current that grows faster than linearly with temperature; this sum is linear in it).
* Resistors: res_high_po_0p35 is 1112 ohm per um of
* body plus about 590 ohm for its head.
.subckt lawtune_bias ibias ibdac slice vcm vdd vss

* bench current: the constant part subtracted
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA at 1.25 uA/um, Vgs near 0.73 V at tt
* start-up: while n1 sits low, st is high and XMS pulls p1 down, which turns XP1 and XP2 on and
* lifts n1; XN1's 0.8 V on XSU1's gate then holds st near 10 mV and XMS off. A switch from p1 to n1
* was tried first and left the multiplier at a few nA (notes/bias-startup.md).
XSU2 st vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, always on: 0.5 uA
XSU1 st n1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks far more than 0.5 uA once n1 is up
XMS p1 st vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up pull-down, off (fA) while running

* beta multiplier, 7.2 uA a branch at tt, 27 C (5.3 at -40 C, 8.8 at 85 C)
XN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L=8: strong inversion without velocity saturation, so the current follows 1 / (mobility R^2)
XN2 p1 n1 rs vss sky130_fd_pr__nfet_01v8 W=20 L=8 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ K = 4: gm of XN1 = 1 / R in the square law; 5 um fingers as XN1
XR rs vss vss sky130_fd_pr__res_high_po_0p35 l=17 $ about 19.5 kohm: 0.14 V at 7.2 uA
XP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ Vsg about 1.12 V at tt, 27 C: XN2's drain stays 0.4 V or more above its source at 1.7 V
XP2 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1:1 with XP1

* output in range L (slice low): 2.75 + 0.19 copies of the branch less three subtracted currents, 15.3 uA
* into the DAC at tt, 27 C (10.0 at -40 C, 20.0 at 85 C). In
* range H the slices run the loop pairs at 2/3 of the density, nearer weak inversion, where gm needs a
* current that rises less with temperature: XP3B and most of the constant part are switched out,
* 17.0 uA at tt, 27 C (12.0 at -40 C, 21.5 at 85 C).
XP3A ibdac p1 vdd vdd sky130_fd_pr__pfet_01v8 W=88 L=2 nf=11 ad=12.76 as=12.76 pd=90.64 ps=90.64 $ 2.75 copies, both ranges; 8 um fingers as XP1
XP3B ibdac p1 sl vdd sky130_fd_pr__pfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.19 copy, range L only
XSL sl slice vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on in range L: Vsg is vdd, a few mV at 1.4 uA
XMSUBA ibdac ibias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/16 of XM1, 0.48 uA, both ranges: the range H law's slope
XSS ibdac slice_n ssub vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in range L, Vgs about 1.1 V
XMSUB ssub ibias vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.35 of XM1, 3.1 uA, range L only: steepens range L's rise with temperature
XIP slice_n slice vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter for XSS's gate
XIN slice_n slice vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRV vdd nv vss sky130_fd_pr__res_high_po_0p35 l=200 $ about 223 kohm: 4.3 uA at 1.8 V, 10 % more a 0.1 V step
XNV nv nv vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for XRV's current
XMSV ibdac nv vss vss sky130_fd_pr__nfet_01v8 W=1.03 L=4 nf=1 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 $ 0.52 of XNV: 2.2 uA; the reference falls with vdd against the core's rise

* vcm = 2/3 vdd, six equal units of about 90 kohm (537 kohm in all, 3.4 uA at 1.8 V): the loads'
* headroom sets Q at the hot corners, the tails keep more than 80 mV at the found setting
XR1 vdd upper vss sky130_fd_pr__res_high_po_0p35 l=80 $ about 90 kohm: 80 um of body at 1112 ohm/um plus the head
XR2 upper vcm vss sky130_fd_pr__res_high_po_0p35 l=80
XR3 vcm lower_1 vss sky130_fd_pr__res_high_po_0p35 l=80
XR4 lower_1 lower_2 vss sky130_fd_pr__res_high_po_0p35 l=80
XR5 lower_2 lower_3 vss sky130_fd_pr__res_high_po_0p35 l=80
XR6 lower_3 vss vss sky130_fd_pr__res_high_po_0p35 l=80
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF against the 120 kohm source (180 kohm above, 360 below): 0.22 us, filters supply and kickback
.ends lawtune_bias
