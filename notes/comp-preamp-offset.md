# Comparator: preamplifier loads and gain set the first cut's offset

Figures of the failing design or attempt below come from its runs at the time, not repeated.

The first preamplifier had a 10 um x 4 um pair, 0.35 um wide res_high_po
loads of l=50 (about 50 kohm) and a l=50 tail, about 9 uA at tt. Its gain
was 3.3, and `benches/comp_offset_mc.sh 30 tt` gave an offset sigma of
1.30 mV against 1.0 mV.

Cause: two shares besides the pair's 0.75 mV. The kit gives res_high_po a
mismatch of 2.06 % over sqrt(W L), so each 0.35 um x 50 um load drew 0.49 %
and the pair of loads 0.7 %, which reaches the input as 0.7 % of ID / gm
(about 67 mV): 0.47 mV. The latch's own 2.6 mV, divided by a gain of 3.3,
added about 0.8 mV.

Fix: the loads went to res_high_po_0p69 with l=100 (the same 47 kohm on four
times the area, 0.25 mV), the tail to l=30 (about 14 uA at tt, gain 4.5) and
the pair to 12 um x 4 um (0.69 mV). The sigma is now 0.94 mV at tt
(`benches/comp_offset_mc.sh 30 tt`, 2026-12-24). The price is power: about
31 uW at tt instead of 22 uW.
