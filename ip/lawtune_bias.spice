* lawtune_bias: bench current to the DAC reference, vcm divider
.subckt lawtune_bias ibias ibdac vcm vdd vss

* input diode and sink
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA at 1.25 uA/um: gm/ID 10 (1.16 uA/um at L=4, tt table), Vgs 0.73 V
XM2 pgate ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XM1; L=4 because its Vds moves with vdd

* PMOS diode and sourced outputs
XM3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 0.25 uA/um, gm/ID 12.5: Vsg 1.15 V leaves XM2 its Vds at ss 1.7 V
XM5 ibdac pgate vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 15 uA to the DAC (1.5x XM3), Vdsat 0.15 V: holds to vdd - 1.0 V

* vcm = 2/3 vdd, six equal 75 kohm units, 4 uA at 1.8 V: the loads' headroom sets Q at the hot corners,
* the tails keep more than 80 mV at the found setting
XR1 vdd upper vss sky130_fd_pr__res_high_po_0p35 l=80 $ 75 kohm: 325 ohm/sq over 0.35 um plus the head
XR2 upper vcm vss sky130_fd_pr__res_high_po_0p35 l=80
XR3 vcm lower_1 vss sky130_fd_pr__res_high_po_0p35 l=80
XR4 lower_1 lower_2 vss sky130_fd_pr__res_high_po_0p35 l=80
XR5 lower_2 lower_3 vss sky130_fd_pr__res_high_po_0p35 l=80
XR6 lower_3 vss vss sky130_fd_pr__res_high_po_0p35 l=80
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF against the 100 kohm source: 0.18 us, filters supply and kickback
.ends lawtune_bias
