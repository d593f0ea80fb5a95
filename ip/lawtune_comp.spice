* lawtune_comp: StrongARM latch with NAND SR latch
.subckt lawtune_comp clk inp inn dec decb vdd vss

* input pair and clocked tail
XM1 drain_p inp tail vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ AVT 3.36 mV um: pair sigma 0.68 mV at 48 um2
XM2 drain_n inn tail vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ as XM1; 12 um fingers stay in the top width bin
XM3 tail clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved tail: low pair overdrive, more gain before the latch fires

* cross-coupled inverters
XM4 out_p out_n drain_p vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sigma dVt 3.4 mV, 0.14 of it to the input: 0.47 mV
XM5 out_n out_p drain_n vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM4
XM6 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.02 of its dVt reaches the input: small is fine
XM7 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM6

* reset to vdd while clk is low
XM8 out_p clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets 0.1 pF well inside the 25 ns low phase
XM9 out_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 drain_p clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 drain_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers keep the latch load on out_p/out_n independent of the held state
XM12 set_p out_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on out_p
XM13 set_p out_p vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM14 set_n set_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 set_n set_p vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM16 reset_p out_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 reset_p out_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM18 reset_n reset_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 reset_n reset_p vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND SR latch
XM20 dec set_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one logic input, a few fF
XM21 dec decb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 dec set_n stack_p vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 stack_p decb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 decb reset_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 decb dec vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 decb reset_n stack_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27 stack_n dec vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lawtune_comp
