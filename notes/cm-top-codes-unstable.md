# The common-mode equilibrium at ff_hot's top codes is unstable

Failure: at ff_hot the cmfb bench cannot read a phase margin at its highest
setting (range H, code 63), with or without node sets. On the extracted core,
2026-12-25 (`signoff sim signoff/lawtune.toml cmfb ring --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2`, with the node sets of
notes/op-transient-fallback.md): BP's and LP's common modes sit at 1.153 and
1.176 V against vcm at 1.133 V, and the CM impedance v_cm / i_cm is -1346 ohm
(BP) and -1570 ohm (LP) at 10 kHz, a negative resistance across the nodes'
capacitance. A 10 uA, 10 ns common-mode current pulse into BP from that point
(one transient of the ring deck's run.sp at (H, 63), ngspice in a scratch
folder) takes BP to 1.532 V and LP to 0.861 V within 0.5 us, where they stay
(1.540 and 0.854 V at 2.9 us). That state is also an operating point, the one
ngspice finds without node sets (Gm2's source at 45 mV, its tail in triode);
there LP's CM response is first order and the bench's two-pole fit fails
(a2 = -7.3e-17) on the deck as committed in 9807218 as well. At (L, 63) the
equilibrium near vcm is unstable too (-1554 and -1436 ohm); operating-point
scans of the decks' settings at every corner (ngspice on the run folders'
decks with an .ac at 1 kHz) found a negative CM impedance nowhere else.

Cause: these settings lie in the region where the core loses its common
modes at ff_hot (notes/top-codes-ff-hot.md). At the equilibrium the tails of
Gm1 and Gm2 sit at 0.16 and 0.17 V, at the edge of triode; a likely path,
not separated by a run, is that a tail in triode lets its pair's input common
mode set the tail current, so BP's common mode moves LP's through Gm1 and
LP's moves BP's through Gm2, two inversions, a positive loop stronger than
the CMFBs.

What was done: the cmfb bench's phase-margin reading now refuses a CM
impedance whose real part is negative at the lowest frequency, with that
reason, in place of the fit's error (benches/lawtune_measure.py, tested).
The ring bench reads Q 3.61 at (L, 63) and 5.45 at (H, 63) there, from
equilibria a common-mode step leaves. No search reaches these codes at
ff_hot. The fix is the one open in top-codes-ff-hot: a DAC span (or a
reference) such that no setting the benches or a search can reach loses the
common mode at any corner.
