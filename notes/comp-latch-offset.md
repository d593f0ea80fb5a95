# Comparator: latch devices dominated the offset

Figures of the failing design or attempt below come from its runs at the time, not repeated.

With an input pair of W=16 L=2, a 4 um clocked tail and latch NMOS of W=3
L=0.5, the first seeds of the mismatch run of benches/comp_offset_mc.sh
spread with a sigma near 1.8 mV, against 0.84 mV expected from the pair.

Cause: a 10 mV shift on one latch NMOS gate moved the switching point by
3.6 mV, so that device's 3.9 mV sigma reached the input as 1.4 mV. The
strong tail let the pair run at a high overdrive, so it gave little gain
before the latch fired. The PMOS latch pair passes only 2 % of its shift.

Fix: a starved tail (W=1 L=0.5) lowers the pair overdrive and cut the
latch share to 0.14; the latch NMOS went to W=2 L=1 and the pair to W=24 L=2.
Power rose from 17 to 25 uW (design runs of the fix, not repeated). Now the
offset sigma is 0.864 mV at tt (`benches/comp_offset_mc.sh 30 tt`) and the
0.5 mV delay at ss, -40 C, 1.7 V is 4.02 ns (`benches/corner.sh comp
ss_cold`), both 2026-12-24.
