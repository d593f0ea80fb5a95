# C1 and C2 bottom plates not on vss

Figures of the failing design or attempt below come from its runs at the time, not repeated.

After the first draw `signoff extract` found 43 nets against the schematic's
42: the m3 sheet under the C1 and C2 units was a net of its own.

Cause: the sheet tied only the dummy columns' top plates (through their
via3s), not vss; no metal reached a vss tap.

Fix: both dummy columns carry the sheet up past the coarse-step units to the
switch row's bottom tap ring, with via2 and via1 onto the ring's m1.

With the coarse step gone there is no switch row above the array: the sheet
now runs out past both dummy columns to the core's edges and down them on m3
to the top tap ring of the NMOS rows.
