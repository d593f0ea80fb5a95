* lawtune_core: GmIn, Gm1, Gm2 with their CMFBs, C1, C2 and Cf, and the coarse slice
* Sizes for the lock at tt, 27 C in range L (code about 30, slice off) unless noted; tt takes range H
* at about code 21 since the slices shrank (notes/im3-ranking.md); gm/ID figures
* from build/gmid (make gmid). Pairs use even finger counts so that the drawn pairs are common
* centroid.
*
* Coarse slice (slice high: range H, the higher centre frequency for a current, taken at the slow corners and tt).
* Each input pair has a slice in parallel: same gates, same drains, its own source node joined to
* the pair's tail node by an NMOS switch. The slice adds no current: the tail is shared, so with
* the slice on the loop pairs (slice a quarter of their width) run at 4/5 of the current density
* and give about 1.1 times the gm. A quarter, not the half of earlier versions, because the cold
* corners that take range H lock at its lowest overdrive, where the loop pairs set IM3
* (notes/im3-ranking.md). GmIn's damping slice is 0.29 of its pair, near the loop slices' share,
* so that Q holds as the code rises in range H; the signal slice is as large as its pair, because
* the signal pair sits near weak inversion and the gain in range H needs its current.
* With the slice off its source node is held at vdd by a weak PMOS and both its devices stay off
* (no forward Vgs from either terminal).

.subckt lawtune_core inp inn bpp bpn lpp lpn itail_in itail1 itail2 vcm calh calhb slice vdd vss

* ---------------------------------------------------------------- Gm1: BP -> LP
* tail mirror, 1:10
XMD1  itail1 itail1 vss vss sky130_fd_pr__nfet_01v8 W=162 L=1 nf=9 ad=26.1 as=26.1 pd=182.9 ps=182.9 $ 45 uA from the DAC; 18 um fingers for the whole mirror group, three times the first width so that the tail keeps out of triode at ff_hot's top codes (notes/cm-top-codes-unstable.md)
XMT1  s1 itail1 vss vss sky130_fd_pr__nfet_01v8 W=1620 L=1 nf=90 ad=234.9 as=240.12 pd=1646.1 ps=1682.7 $ 10x XMD1; VDSsat 0.11 V (0.16 V at the first width) at ff, 85 C, the top code, where the pair leaves its source about 0.15 V: in triode the tail would pass BP's common mode on to LP, a latch with Gm2's
* input pair and its slice
XM1P  lpn bpp s1 vss sky130_fd_pr__nfet_01v8 W=45 L=2 nf=8 ad=6.525 as=8.1562 pd=47.32 ps=59.15 $ 5 uA/um at lock, gm/ID 7: L=2, not 3, keeps the pair's transcapacitance phase off Q
XM1N  lpp bpn s1 vss sky130_fd_pr__nfet_01v8 W=45 L=2 nf=8 ad=6.525 as=8.1562 pd=47.32 ps=59.15 $ matched to XM1P
XM1SP lpn bpp s1s vss sky130_fd_pr__nfet_01v8 W=11.25 L=2 nf=4 ad=1.6312 as=2.4469 pd=12.41 ps=18.615 $ slice: a quarter of XM1P in four 2.8 um fingers, its own diffusion; range H at about 4/5 of range L's density (IM3 at the cold range-H locks, notes/im3-ranking.md)
XM1SN lpp bpn s1s vss sky130_fd_pr__nfet_01v8 W=11.25 L=2 nf=4 ad=1.6312 as=2.4469 pd=12.41 ps=18.615 $ matched to XM1SP
XSS1  s1s slice s1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ about 30 ohm: carries only the common-mode share, the difference sees a virtual ground
XHS1  s1s slice vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off slice's source at vdd
* loads: 4.5/6 fixed, tracking the tail, the rest under CMFB
XMB1  pb1 itail1 vss vss sky130_fd_pr__nfet_01v8 W=162 L=1 nf=9 ad=26.1 as=26.1 pd=182.9 ps=182.9 $ copy of the reference
XMPB1 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=87.36 L=4 nf=4 ad=12.667 as=19.001 pd=88.52 ps=132.78 $ 45 uA at tt's mid code; L=4, not 6: a lower VDSsat for the loads at ff_hot's top codes (with the tails three times as wide, notes/cm-top-codes-unstable.md), at some gds on LP
XMF1P lpp pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=393.12 L=4 nf=18 ad=57.002 as=63.336 pd=398.34 ps=442.6 $ 4.5x XMPB1
XMF1N lpn pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=393.12 L=4 nf=18 ad=57.002 as=63.336 pd=398.34 ps=442.6 $ matched to XMF1P
XMC1P lpp cm1 vdd vdd sky130_fd_pr__pfet_01v8 W=100.8 L=3 nf=10 ad=14.616 as=17.5392 pd=103.7 ps=124.44 $ the CMFB's share, 1.5x its diode: at LP = vcm it supplies what the fixed loads leave
XMC1N lpn cm1 vdd vdd sky130_fd_pr__pfet_01v8 W=100.8 L=3 nf=10 ad=14.616 as=17.5392 pd=103.7 ps=124.44 $ matched to XMC1P
* CMFB on LP: two sense pairs, each drain load a PMOS diode so both sides see the same Vds
XMS1A sa1 itail1 vss vss sky130_fd_pr__nfet_01v8 W=54 L=1 nf=3 ad=10.44 as=10.44 pd=73.16 ps=73.16 $ 15 uA, scales with the code so the load split holds
XMS1B sb1 itail1 vss vss sky130_fd_pr__nfet_01v8 W=54 L=1 nf=3 ad=10.44 as=10.44 pd=73.16 ps=73.16 $ as XMS1A
XMA1P cx1 lpp sa1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gates only, no resistive load on LP
XMA1R cm1 vcm sa1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ reference side
XMB1N cx1 lpn sb1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as XMA1P
XMB1R cm1 vcm sb1 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ reference side
XMD1C cm1 cm1 vdd vdd sky130_fd_pr__pfet_01v8 W=67.2 L=3 nf=4 ad=9.744 as=14.616 pd=68.36 ps=102.54 $ CMFB diode: Vsg below 1.1 V at ss, 85 C keeps XMA1R saturated
XMD1X cx1 cx1 vdd vdd sky130_fd_pr__pfet_01v8 W=67.2 L=3 nf=4 ad=9.744 as=14.616 pd=68.36 ps=102.54 $ matches XMD1C: equal sense drain voltages, no DIBL offset in the LP common mode

* ---------------------------------------------------------------- Gm2: LP -> BP, inverting
* tail mirror, 1:10
XMD2  itail2 itail2 vss vss sky130_fd_pr__nfet_01v8 W=121.5 L=1 nf=9 ad=19.575 as=19.575 pd=137.9 ps=137.9 $ 3/4 of Gm1's reference, same density; 13.5 um fingers for the whole mirror group
XMT2  s2 itail2 vss vss sky130_fd_pr__nfet_01v8 W=1215 L=1 nf=90 ad=176.17 as=180.09 pd=1241.1 ps=1268.7 $ 10x XMD2, as XMT1
* input pair and its slice
XM2P  bpp lpp s2 vss sky130_fd_pr__nfet_01v8 W=33.6 L=2 nf=8 ad=4.872 as=6.09 pd=35.92 ps=44.9 $ gm 3/4 of Gm1 at the same density: the split that Cf works on
XM2N  bpn lpn s2 vss sky130_fd_pr__nfet_01v8 W=33.6 L=2 nf=8 ad=4.872 as=6.09 pd=35.92 ps=44.9 $ matched to XM2P
XM2SP bpp lpp s2s vss sky130_fd_pr__nfet_01v8 W=8.4 L=2 nf=4 ad=1.218 as=1.827 pd=9.56 ps=14.34 $ slice: a quarter of XM2P, as XM1SP
XM2SN bpn lpn s2s vss sky130_fd_pr__nfet_01v8 W=8.4 L=2 nf=4 ad=1.218 as=1.827 pd=9.56 ps=14.34 $ matched to XM2SP
XSS2  s2s slice s2 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XSS1, scaled to Gm2
XHS2  s2s slice vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off slice's source at vdd
* loads
XMB2  pb2 itail2 vss vss sky130_fd_pr__nfet_01v8 W=121.5 L=1 nf=9 ad=19.575 as=19.575 pd=137.9 ps=137.9 $ copy of the reference
XMPB2 pb2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 W=65.52 L=4 nf=4 ad=9.5004 as=14.251 pd=66.68 ps=100.02 $ as XMPB1, 3/4 of it
XMF2P bpp pb2 vdd vdd sky130_fd_pr__pfet_01v8 W=294.84 L=4 nf=18 ad=42.752 as=47.502 pd=300.06 ps=333.4 $ 4.5x XMPB2
XMF2N bpn pb2 vdd vdd sky130_fd_pr__pfet_01v8 W=294.84 L=4 nf=18 ad=42.752 as=47.502 pd=300.06 ps=333.4 $ matched to XMF2P
XMC2P bpp cm2 vdd vdd sky130_fd_pr__pfet_01v8 W=75.6 L=3 nf=10 ad=10.962 as=13.1544 pd=78.5 ps=94.2 $ under CMFB, 1.5x its diode, as XMC1P
XMC2N bpn cm2 vdd vdd sky130_fd_pr__pfet_01v8 W=75.6 L=3 nf=10 ad=10.962 as=13.1544 pd=78.5 ps=94.2 $ matched to XMC2P
* CMFB on BP, Gm2's share
XMS2A sa2 itail2 vss vss sky130_fd_pr__nfet_01v8 W=40.5 L=1 nf=3 ad=7.83 as=7.83 pd=55.16 ps=55.16 $ as XMS1A, scaled to Gm2
XMS2B sb2 itail2 vss vss sky130_fd_pr__nfet_01v8 W=40.5 L=1 nf=3 ad=7.83 as=7.83 pd=55.16 ps=55.16 $ as XMS2A
XMA2P cx2 bpp sa2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gates only
XMA2R cm2 vcm sa2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ reference side
XMB2N cx2 bpn sb2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as XMA2P
XMB2R cm2 vcm sb2 vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ reference side
XMD2C cm2 cm2 vdd vdd sky130_fd_pr__pfet_01v8 W=50.4 L=3 nf=4 ad=7.308 as=10.962 pd=51.56 ps=77.34 $ CMFB diode, as XMD1C
XMD2X cx2 cx2 vdd vdd sky130_fd_pr__pfet_01v8 W=50.4 L=3 nf=4 ad=7.308 as=10.962 pd=51.56 ps=77.34 $ matches XMD2C

* ---------------------------------------------------------------- GmIn: gin_a vin - gin_b BP
* tail mirror
XMDI  itail_in itail_in vss vss sky130_fd_pr__nfet_01v8 W=5.4 L=1 nf=3 ad=1.044 as=1.044 pd=8.36 ps=8.36 $ 4.5 uA from the DAC, same density as XMD1
XMTB  sib itail_in vss vss sky130_fd_pr__nfet_01v8 W=54 L=1 nf=30 ad=7.83 as=8.352 pd=62.7 ps=66.88 $ 10x: gin_b's tail
XMTA1 sia1 itail_in vss vss sky130_fd_pr__nfet_01v8 W=12.6 L=1 nf=7 ad=2.088 as=2.088 pd=16.72 ps=16.72 $ first half of gin_a
XMTA2 sia2 itail_in vss vss sky130_fd_pr__nfet_01v8 W=12.6 L=1 nf=7 ad=2.088 as=2.088 pd=16.72 ps=16.72 $ second half of gin_a
* damping pair: gin_b about gm1/10 sets Q
XMBP  bpp bpp sib vss sky130_fd_pr__nfet_01v8 W=5.1 L=2 nf=2 ad=0.7395 as=1.479 pd=5.68 ps=11.36 $ gm1/10 at the loop's density, so Q tracks over code and corner: Q 10.0 at tt
XMBN  bpn bpn sib vss sky130_fd_pr__nfet_01v8 W=5.1 L=2 nf=2 ad=0.7395 as=1.479 pd=5.68 ps=11.36 $ matched to XMBP
XMBSP bpp bpp sibs vss sky130_fd_pr__nfet_01v8 W=1.47 L=2 nf=2 ad=0.21315 as=0.4263 pd=2.05 ps=4.1 $ slice: 0.29 of XMBP, near the loop slices' quarter so that the damping pair keeps their density in range H as the code rises (Q 8.6 at ss_hot's (H, 46) with 0.41)
XMBSN bpn bpn sibs vss sky130_fd_pr__nfet_01v8 W=1.47 L=2 nf=2 ad=0.21315 as=0.4263 pd=2.05 ps=4.1 $ matched to XMBSP
XSSB  sibs slice sib vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSS1, scaled
XHSB  sibs slice vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off-state holder
* signal pair in two halves: gin_a = gin_b for unity gain
XMG1P bpn inp sia1 vss sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 $ half of gin_a: 1.25 uA/um (0.63 with the slice on), not XMBP's 4.4, so gm/ID near 20
XMG1N bpp inn sia1 vss sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 $ matched
XMG1SP bpn inp sia1s vss sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 $ slice: as large as XMG1P, holds the gain in range H
XMG1SN bpp inn sia1s vss sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 $ matched
XSSA1 sia1s slice sia1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSSB
XHSA1 sia1s slice vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off-state holder
XMG2P bpn gap sia2 vss sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 $ switched half
XMG2N bpp gan sia2 vss sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 $ switched half
XMG2SP bpn gap sia2s vss sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 $ slice: as large as XMG2P
XMG2SN bpp gan sia2s vss sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 $ matched
XSSA2 sia2s slice sia2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSSB
XHSA2 sia2s slice vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off-state holder
* calibration switch: the second half's gates go from the input to its midpoint, so its DC current stays
XSWP  gap calh inp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS alone: VSG 1.2 V at the 1.2 V input CM
XSWN  gan calh inn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSWP
XSMP  gap calhb vmid vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in calibration mode
XSMN  gan calhb vmid vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in calibration mode
XRMP  inp vmid vss sky130_fd_pr__res_high_po_0p35 L=35 $ about 36 kohm at tt (32 to 39 over the resistor corners): with XRMN about 72 kohm across the input, 1.4 % of the 1 kohm source's load
XRMN  inn vmid vss sky130_fd_pr__res_high_po_0p35 L=35 $ matched to XRMP
* loads
XMBI  pbi itail_in vss vss sky130_fd_pr__nfet_01v8 W=5.4 L=1 nf=3 ad=1.044 as=1.044 pd=8.36 ps=8.36 $ copy of the reference
XMPBI pbi pbi vdd vdd sky130_fd_pr__pfet_01v8 W=18.75 L=6 nf=1 ad=5.4375 as=5.4375 pd=38.08 ps=38.08 $ as XMPB1
XMFIP bpp pbi vdd vdd sky130_fd_pr__pfet_01v8 W=126 L=6 nf=6 ad=18.27 as=24.36 pd=127.74 ps=170.32 $ 6.7x XMPBI
XMFIN bpn pbi vdd vdd sky130_fd_pr__pfet_01v8 W=126 L=6 nf=6 ad=18.27 as=24.36 pd=127.74 ps=170.32 $ matched to XMFIP
XMCIP bpp cmi vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ under CMFB, 2x its diode
XMCIN bpn cmi vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ matched to XMCIP
* CMFB on BP, GmIn's share
XMSIA sai itail_in vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 1/3 of the reference
XMSIB sbi itail_in vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as XMSIA
XMAIP cxi bpp sai vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ gates only
XMAIR cmi vcm sai vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ reference side
XMBIN cxi bpn sbi vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as XMAIP
XMBIR cmi vcm sbi vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ reference side
XMDIC cmi cmi vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=3 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ CMFB diode, as XMD1C
XMDIX cxi cxi vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=3 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ matches XMDIC

* ---------------------------------------------------------------- capacitors
* C1 and C2 are grounded per side: they also give each CM loop its dominant pole.
XC1P1 bpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.8 pF a unit; five set fc at the current code mid-range
XC1P2 bpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1P3 bpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1P4 bpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1P5 bpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1N1 bpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1N2 bpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1N3 bpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1N4 bpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1N5 bpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2P1 lpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2P2 lpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2P3 lpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2P4 lpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2P5 lpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2N1 lpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2N2 lpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2N3 lpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2N4 lpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2N5 lpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCFP  bpp lpp sky130_fd_pr__cap_mim_m3_1 W=10 L=12.5 $ Cf: Cf (gm1 - gm2) trims the node losses for Q
XCFN  bpn lpn sky130_fd_pr__cap_mim_m3_1 W=10 L=12.5 $ matched to XCFP

* Wiring capacitance comes from the drawn core (layout/lawtune_core.py): signoff extracts it.

.ends lawtune_core
