# Q collapse at the hot corners from the loads' headroom

With vcm at 5/7 of vdd the first cut of the sliced core (probe deck under
build/, not kept) locked ff_hot near code 32 with Q 8.9 and gm/G 47 on LP,
and ss_hot's range L fell to Q 4.7 at code 63: the fixed PMOS loads of Gm1
were within 5 to 100 mV of triode, while the tails kept 200 to 300 mV.

Cause: the CMFB sets LP and BP at vcm, so vcm shares vdd between the tails and
the loads. At 85 C the L = 6 um loads need about 0.35 V of VSD at the lock
current; 5/7 of 1.7 V left them 0.49 V less the CMFB's own offset.

Fix: vcm at 2/3 of vdd (six 75 kohm units). The same probe then gave loads
290 to 370 mV and tails 120 to 160 mV above VDSsat at the lock of every corner,
and Q within 9.3 to 11.0 (cal bench, schematic).
