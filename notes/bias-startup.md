# The bias's start-up switch

Failure: the first beta multiplier had its start-up device from the PMOS
diode's gate p1 to the NMOS diode n1, gated by the bench current's diode
(0.74 V). Operating points and the drift bench's .ac runs found the running
state, but a power-up transient of the block alone (vdd ramped in 100 ns,
10 uA bench current, DAC diode as load; design run outside the repository,
not kept) left it at 0.8 uA after 1 us and 0.1 uA after 2.9 us, and the
whole-IP calibration at tt and ss_cold then ended at code 0 of range L
(`signoff sim signoff/lawtune.toml cal --corner tt,ss_cold,ff_cold`,
2026-12-25, which failed on the found setting's .ac).

Cause: the switch's current charges n1, whose diode XN1 (L = 8) conducts
nothing below about 0.5 V, and the switch shuts off when n1 reaches about
0.2 V (its source rises, with body effect). p1 hardly moves, so XP1 and XP2
stay off and the loop is left to grow from nA on about 0.6 pF, which takes
tens of microseconds or more.

Fix: the switch XMS pulls p1 to vss instead, gated by a node st that a weak
always-on PMOS (0.5 uA) holds high while n1 is low and that XSU1, on n1, pulls
to about 10 mV once the multiplier runs. The same transient then settles to
the operating point's current within 3 us at tt 27 C, ss -40 C, ff -40 C,
ss 85 C and ff 85 C (17.1, 10.3, 15.3, 17.8, 28.0 uA in range H at 1.8 V),
with XMS at fA to pA while running.
