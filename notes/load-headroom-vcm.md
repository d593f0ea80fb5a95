# Q collapse at the hot corners from the loads' headroom

Figures of the failing design or attempt below come from its runs at the time, not repeated.

With vcm at 5/7 of vdd the first cut of the sliced core (probe deck under
build/, not kept) locked ff_hot near code 32 with Q 8.9 and gm/G 47 on LP,
and ss_hot's range L fell to Q 4.7 at code 63: the fixed PMOS loads of Gm1
were within 5 to 100 mV of triode, while the tails kept 200 to 300 mV.

Cause: the CMFB sets LP and BP at vcm, so vcm shares vdd between the tails and
the loads. At 85 C the L = 6 um loads need about 0.35 V of VSD at the lock
current; 5/7 of 1.7 V left them 0.49 V less the CMFB's own offset (figures
of that probe, not repeated).

Fix: vcm at 2/3 of vdd (six 75 kohm units). On the current core the optable
bench at the setting that run S found at each corner (run O of
notes/review.md, 2026-12-24) gives the fixed loads 246 to 443 mV and the tails
172 to 362 mV above VDSsat, and run S gives Q 9.58 to 11.06 (11.06 at ff_cold
misses the 9 to 11 design target; the row's limit is 8 to 12).
