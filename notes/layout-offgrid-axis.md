# Risers mirrored about an axis off the 5 nm grid

Figures of the failing design or attempt below come from its runs at the time, not repeated.

Failure: a trial drawing with 16-finger loop pairs (notes/im3-ranking.md)
failed the kit's KLayout deck on x.1b, OFFGRID vertices on m2, via2, m3 and
via3 near x = 199 um (`signoff run signoff/lawtune_core.toml --only drc,lvs`,
2026-12-25); every earlier drawing had passed.

Cause: layout/lawtune_core.py centres the rows and mirrors the BP and LP
risers about axis = width // 2, and the width is the widest row's content
plus fixed margins. With the 16-finger pairs the widest row's width was an
odd number of 5 nm steps, so the axis, and every riser mirrored about it
(2 axis - x), fell between grid points.

Fix: the inner width is rounded up to a whole 10 nm before the axis is
taken, so the axis and the mirrored risers lie on the 5 nm grid whatever the
rows' widths. The same run then passed DRC and LVS.
