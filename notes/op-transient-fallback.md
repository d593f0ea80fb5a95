# Operating points of the cmfb and ring benches by ngspice's fallbacks

Failure (design review E8): the operating points of the cmfb and ring decks
were not found by Newton's method. On the extracted core, 2026-12-25: the
cmfb deck as committed in 9807218 needed gmin stepping at all five corners
and source stepping at ss_cold (`signoff sim signoff/lawtune.toml cmfb
--corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2`, run logs); the
ring deck with its node sets taken out fell through gmin and source stepping
to ngspice's transient operating point once at ss_cold, and needed gmin and
source stepping at tt (its run.sp of that corner, run by ngspice in a scratch
folder). A transient operating point is not a DC solution: the state it
leaves depends on the pseudo-transient's path.

Cause: from 0 V the CM loops start in their rail state (BP low, Gm1's pair
off, LP pulled to vdd by Gm1's fixed loads), where the CMFBs have no gain and
Newton's method has no path to the state in regulation.

Fix: node sets in both decks, as the core bench has had since 9807218: BP
and LP at vcm (2/3 of vdd), the tail diodes at 0.65 V and the pairs' sources
0.8 V below vcm. With them no run log of either deck holds a gmin, source
stepping or transient note at any of the five corners on the extracted core,
nor at ss_cold on the schematic (the runs are listed in notes/review.md, E8).
At ff_hot's top codes the node sets lead to an equilibrium that is unstable
(notes/cm-top-codes-unstable.md).

Later, with Gm1's and Gm2's tails three times as wide (notes/cm-top-codes-unstable.md):
the same node sets leave a few operating points to gmin stepping at the hot
corners (ring at ss_hot's and ff_hot's (H, 0), cmfb at ff_hot's (L, 0)), a DC
solution still, which the cmfb and ring posts count (op_stepped) and accept;
they refuse only ngspice's transient fallback, as E8 asks. Node sets tuned to
the wider tails' diodes (0.52 or 0.58 V instead of 0.65 V) moved the
stepping to ss_cold and ff_cold instead, or found the other equilibrium at
ff_hot's (H, 63) (design runs on copies of the run folders' decks,
2026-12-25), and were not kept.
