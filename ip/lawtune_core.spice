* lawtune_core: GmIn, Gm1, Gm2 with their CMFBs, C1, C2 and Cf
* Sizes at tt, 27 C, reset code (32 + half) unless noted; gm/ID figures from build/gmid (make gmid).

.subckt lawtune_core inp inn bpp bpn lpp lpn itail_in itail1 itail2 vcm calh calhb vdd vss

* ---------------------------------------------------------------- Gm1: BP -> LP
* tail mirror
XMD1  itail1 itail1 vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.2 ps=19.7 $ 40 uA from the DAC, 3.3 uA/um like the tail
XMT1  s1 itail1 vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=40 ad=17.4 as=18.3 pd=132 ps=138 $ 400 uA at gm/ID 13: VDSsat 0.12 V under a 0.3 V source
* input pair
XM1P  lpn bpp s1 vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 $ gm 1.2 mS at gm/ID 6 (6.1 uA/um at L=2, VSB 0.4): gm/G 97 on LP at tt
XM1N  lpp bpn s1 vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 $ matched to XM1P
* loads: 3/4 fixed, tracking the tail, 1/4 under CMFB
XMB1  pb1 itail1 vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=4 ad=1.74 as=2.61 pd=13.2 ps=19.7 $ copy of the 40 uA reference
XMPB1 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=62.4 L=3 nf=8 ad=9.05 as=11.3 pd=64.7 ps=80.9 $ 40 uA at gm/ID 8 (0.63 uA/um at L=3)
XMF1P lpp pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=234 L=3 nf=30 ad=33.9 as=36.2 pd=243 ps=259 $ 150 uA, 3.75x XMPB1: L=3 for gm/gds 307 at gm/ID 8
XMF1N lpn pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=234 L=3 nf=30 ad=33.9 as=36.2 pd=243 ps=259 $ matched to XMF1P
XMC1P lpp cm1 vdd vdd sky130_fd_pr__pfet_01v8 W=78 L=3 nf=10 ad=11.3 as=13.6 pd=80.9 ps=97.1 $ 50 uA: the CMFB's share, 2.5x its diode
XMC1N lpn cm1 vdd vdd sky130_fd_pr__pfet_01v8 W=78 L=3 nf=10 ad=11.3 as=13.6 pd=80.9 ps=97.1 $ matched to XMC1P
* CMFB on LP
XMS1A sa1 itail1 vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ 20 uA, scales with the code so the load split holds
XMS1B sb1 itail1 vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2 $ as XMS1A
XMA1P vdd lpp sa1 vss sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 10 uA at gm/ID 10: gates only, no resistive load on LP
XMA1R cm1 vcm sa1 vss sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ reference side
XMB1N vdd lpn sb1 vss sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as XMA1P
XMB1R cm1 vcm sb1 vss sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ reference side
XMD1C cm1 cm1 vdd vdd sky130_fd_pr__pfet_01v8 W=31.2 L=3 nf=4 ad=4.52 as=6.79 pd=32.4 ps=48.5 $ 20 uA diode

* ---------------------------------------------------------------- Gm2: LP -> BP, inverting
* tail mirror
XMD2  itail2 itail2 vss vss sky130_fd_pr__nfet_01v8 W=9 L=1 nf=3 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ 30 uA from the DAC
XMT2  s2 itail2 vss vss sky130_fd_pr__nfet_01v8 W=90 L=1 nf=30 ad=13 as=13.9 pd=98.7 ps=105 $ 300 uA, same density as XMT1
* input pair
XM2P  bpp lpp s2 vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=3 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ gm 0.9 mS: 3/4 of Gm1, the split that Cf works on
XM2N  bpn lpn s2 vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=3 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ matched to XM2P
* loads
XMB2  pb2 itail2 vss vss sky130_fd_pr__nfet_01v8 W=9 L=1 nf=3 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ copy of the 30 uA reference
XMPB2 pb2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 W=47 L=3 nf=5 ad=8.18 as=8.18 pd=58.1 ps=58.1 $ 30 uA at gm/ID 8
XMF2P bpp pb2 vdd vdd sky130_fd_pr__pfet_01v8 W=176 L=3 nf=20 ad=25.5 as=28.1 pd=182 ps=200 $ 112 uA, 3.75x XMPB2
XMF2N bpn pb2 vdd vdd sky130_fd_pr__pfet_01v8 W=176 L=3 nf=20 ad=25.5 as=28.1 pd=182 ps=200 $ matched to XMF2P
XMC2P bpp cm2 vdd vdd sky130_fd_pr__pfet_01v8 W=58.5 L=3 nf=6 ad=8.48 as=11.3 pd=60.2 ps=80.3 $ 37.5 uA under CMFB, 2.5x its diode
XMC2N bpn cm2 vdd vdd sky130_fd_pr__pfet_01v8 W=58.5 L=3 nf=6 ad=8.48 as=11.3 pd=60.2 ps=80.3 $ matched to XMC2P
* CMFB on BP, Gm2's share
XMS2A sa2 itail2 vss vss sky130_fd_pr__nfet_01v8 W=4.5 L=1 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58 $ 15 uA
XMS2B sb2 itail2 vss vss sky130_fd_pr__nfet_01v8 W=4.5 L=1 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58 $ as XMS2A
XMA2P vdd bpp sa2 vss sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 7.5 uA, gm/ID 11
XMA2R cm2 vcm sa2 vss sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ reference side
XMB2N vdd bpn sb2 vss sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as XMA2P
XMB2R cm2 vcm sb2 vss sky130_fd_pr__nfet_01v8 W=2.2 L=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ reference side
XMD2C cm2 cm2 vdd vdd sky130_fd_pr__pfet_01v8 W=23.4 L=3 nf=3 ad=4.52 as=4.52 pd=32.4 ps=32.4 $ 15 uA diode

* ---------------------------------------------------------------- GmIn: gin_a vin - gin_b BP
* tail mirror
XMDI  itail_in itail_in vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 4 uA from the DAC
XMTB  sib itail_in vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=10 ad=1.74 as=2.09 pd=14.9 ps=17.9 $ 40 uA for gin_b
XMTA1 sia1 itail_in vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 20 uA, first half of gin_a
XMTA2 sia2 itail_in vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 20 uA, second half of gin_a
* damping pair: gin_b = gm1/10 sets Q
XMBP  bpp bpp sib vss sky130_fd_pr__nfet_01v8 W=3.3 L=2 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 0.12 mS at gm/ID 6, same density as the loop: Q 10.1 at tt
XMBN  bpn bpn sib vss sky130_fd_pr__nfet_01v8 W=3.3 L=2 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ matched to XMBP
* signal pair in two halves: gin_a = gin_b for unity gain
XMG1P bpn inp sia1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 54 uS, half of gin_a
XMG1N bpp inn sia1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched
XMG2P bpn gap sia2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switched half
XMG2N bpp gan sia2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switched half
* calibration switch: the second half's gates go from the input to its midpoint, so its DC current stays
XSWP  gap calh inp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS alone: VSG 1.2 V at the 1.2 V input CM
XSWN  gan calh inn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSWP
XSMP  gap calhb vmid vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in calibration mode
XSMN  gan calhb vmid vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in calibration mode
XRMP  inp vmid vss sky130_fd_pr__res_high_po W=0.35 L=35 $ about 50 kohm: 1 % of the 1 kohm source
XRMN  inn vmid vss sky130_fd_pr__res_high_po W=0.35 L=35 $ matched to XRMP
* loads
XMBI  pbi itail_in vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ copy of the 4 uA reference
XMPBI pbi pbi vdd vdd sky130_fd_pr__pfet_01v8 W=6.25 L=3 nf=1 ad=1.81 as=1.81 pd=13.1 ps=13.1 $ 4 uA at gm/ID 8
XMFIP bpp pbi vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=3 nf=6 ad=6.09 as=8.12 pd=43.7 ps=58.3 $ 27 uA, 6.75x XMPBI
XMFIN bpn pbi vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=3 nf=6 ad=6.09 as=8.12 pd=43.7 ps=58.3 $ matched to XMFIP
XMCIP bpp cmi vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=3 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 $ 9 uA under CMFB
XMCIN bpn cmi vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=3 nf=2 ad=2.03 as=4.06 pd=14.6 ps=29.2 $ matched to XMCIP
* CMFB on BP, GmIn's share
XMSIA sai itail_in vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 4 uA
XMSIB sbi itail_in vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMSIA
XMAIP vdd bpp sai vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA at gm/ID 12
XMAIR cmi vcm sai vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side
XMBIN vdd bpn sbi vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMAIP
XMBIR cmi vcm sbi vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference side
XMDIC cmi cmi vdd vdd sky130_fd_pr__pfet_01v8 W=6.25 L=3 nf=1 ad=1.81 as=1.81 pd=13.1 ps=13.1 $ 4 uA diode

* ---------------------------------------------------------------- capacitors
* C1 and C2 are grounded per side: they also give each CM loop its dominant pole.
XC1P1 bpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.82 pF a unit; four set fc at the reset code
XC1P2 bpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1P3 bpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1P4 bpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1N1 bpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1N2 bpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1N3 bpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1N4 bpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2P1 lpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2P2 lpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2P3 lpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2P4 lpp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2N1 lpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2N2 lpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2N3 lpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2N4 lpn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCFP  bpp lpp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ Cf 0.21 pF: Cf (gm1 - gm2) trims the node losses, Q 10.2 at the reset code (tt)
XCFN  bpn lpn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ matched to XCFP

* ---------------------------------------------------------------- wire estimates
CWBP bpp vss 60f $ routing to C1, Gm1, comparator and the output pin
CWBN bpn vss 60f
CWLP lpp vss 40f
CWLN lpn vss 40f
CWFP lpp vss 25f $ Cf bottom plate, about 6 % of its area
CWFN lpn vss 25f
CWS1 s1 vss 20f
CWS2 s2 vss 20f

.ends lawtune_core
