# MIM array in two rows: top-plate drops crossing other lanes

Figures of the failing design or attempt below come from its runs at the time, not repeated.

Folding the 20 MIM units into two rows of ten, to bring the core under
0.1 mm^2, met two obstacles.

Cause: with 5 units a net, no column can hold one net throughout, and an
exhaustive search of the 2 x 10 arrangements (a short script outside the
repository, not kept; the count of 1776 was found again on 2026-12-24 by
another such script: 7104 arrangements with exact centroids, all with three
two-net columns, four to a set of P and N names) found none with exact P/N
centroids in both directions that has fewer than three columns holding two
nets (with two such columns the column sums of the four nets cannot add up:
an odd total against an even one). The upper unit of such a column has to
leave beside its column, and the m4 drops of interleaved nets then cross the
m4 lanes of other nets: none of the 1776 arrangements with three such columns
(P and N names aside) meets the old rule that each net's drops lie outside the
spans of the nets whose lanes are nearer the array.

Fix: an upper unit on another net than the unit below it joins an m4 stripe
in the 2 um gap beside its column through an m4 bar in the row gap; every
drop changes to m3 through a via3 1.85 um below the capm and runs down under
the lanes to its own lane, which it joins with a second via3. Risers keep
0.8 um from the drops. The arrangement in layout/lawtune_core.py puts C1 in
the outer columns and C2 inside, with centroids at column 4.4, row 0.4 (C1)
and column 4.6, row 0.6 (C2); the script refuses an array whose P and N
units do not share one centroid.
