# Lock offset: the comparator's share taken from its preamplifier alone

Figures below come from design runs of the cal bench on the extracted core
(`signoff sim signoff/lawtune.toml cal --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 5`,
2026-12-24, with eight delay gates in the clock path), not kept.

With the preamplifier in front of the StrongARM, the cal bench first took the
comparator's share of the lock offset as its load on BP while clocked plus the
preamplifier's lag: the phase of the preamplifier's output against BP at the
tone in the clocked large-tone run (2.36 ns at tt, 1.89 to 2.87 ns over the
corners). The shares then did not close: the rest, which can only be where
20 MHz fell within one DAC step (0 to minus one step), read -1.12 % at tt
against a step of 0.79 %, -1.49 % at ss_cold against 0.94 %, and beyond one
step at ss_hot and ff_hot too.

Cause: the StrongARM does not decide at its clock's crossing of half of vddd
but after its tail has integrated the pair's current for a while, about
0.55 ns at tt; the preamplifier's lag and the latch's own sampling time add,
and only the first was counted.

Fix: the cal and model benches measure where the whole comparator samples
(cal.aperture): the comparator alone, at the corner, with BP's tone at the
lock's amplitude whose rising zero crossing walks across the clock edge by
0.05 ns a cycle; the decisions turn from low to high where the crossing passes
the sampling instant. At tt it samples 1.72 ns before its clock's edge
(28 mV peak), against the 2.36 ns of the preamplifier's lag alone. The
comparator's share is its load on BP plus that sampling time, and the model
adds the same time to the phase that its vote reads.
