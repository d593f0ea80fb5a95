* lawtune_comp: continuous-time preamplifier, StrongARM latch and NAND SR latch
.subckt lawtune_comp clk en inp inn dec decb vdd vss

* preamplifier: the resonator sees its pair whether or not the latch is clocked
XP1 pre_n inp ptail vss sky130_fd_pr__nfet_01v8 W=12 L=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ AVT 3.36 mV um: pair sigma 0.69 mV at 48 um2
XP2 pre_p inn ptail vss sky130_fd_pr__nfet_01v8 W=12 L=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as XP1
XRL1 vdd pre_n vss sky130_fd_pr__res_high_po_0p69 l=100 $ 47 kohm: gain 4.5 at tt; 0.69 um wide halves the 0.35 um mismatch
XRL2 vdd pre_p vss sky130_fd_pr__res_high_po_0p69 l=100 $ as XRL1
XRT ptail tail_switch vss sky130_fd_pr__res_high_po_0p35 l=30 $ tail follows vcm = 2/3 vdd: about 14 uA at tt
XSW tail_switch en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ en low: no current

* Gate-load trim: with en low the pair's channels vanish and these channels appear (source and
* drain on en, gate on the input), so the resonator's load stays put when the preamplifier is off.
XV1 en inp en vss sky130_fd_pr__nfet_01v8 W=7.5 L=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 7.5 um: running and idle loads equal (comp_share run)
XV2 en inn en vss sky130_fd_pr__nfet_01v8 W=7.5 L=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as XV1

* input pair and clocked tail
XM1 drain_p pre_p tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sigma 2.4 mV, over the preamplifier's gain 0.5 mV
XM2 drain_n pre_n tail vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1
XM3 tail clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved tail: low pair overdrive, more gain before the latch fires

* cross-coupled inverters
XM4 out_p out_n drain_p vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sigma dVt 3.4 mV, 0.14 of it to the latch input
XM5 out_n out_p drain_n vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM4
XM6 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.02 of its dVt reaches the latch input
XM7 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM6

* reset to vdd while clk is low
XM8 out_p clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets 0.1 pF well inside the 25 ns low phase
XM9 out_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM8
XM10 drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain nodes: smaller than out_p
XM11 drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM10

* buffers keep the latch load on out_p/out_n independent of the held state
XM12 set_p out_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on out_p
XM13 set_p out_p vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum NMOS: little load on out_p
XM14 set_n set_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NAND input
XM15 set_n set_p vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM13
XM16 reset_p out_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM12
XM17 reset_p out_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XM13
XM18 reset_n reset_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM14
XM19 reset_n reset_p vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XM15

* NAND SR latch
XM20 dec set_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one logic input, a few fF
XM21 dec decb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM20
XM22 dec set_n stack_p vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair: minimum
XM23 stack_p decb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM22
XM24 decb reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM20
XM25 decb dec vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM21
XM26 decb reset_n stack_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM22
XM27 stack_n dec vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM23
.ends lawtune_comp
