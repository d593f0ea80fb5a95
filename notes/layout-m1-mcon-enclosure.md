# m1 over mcon: 0.06 um needed on two adjacent sides

Figures of the failing design or attempt below come from its runs at the time, not repeated.

The first DRC run failed m1.5 in KLayout (353 places) and met1.5 in Magic
(1412 places) on every source/drain column and gate stub.

Cause: the m1 strips were 0.26 um wide over 0.17 um mcons, 0.045 um each
side. The rule wants 0.06 um on two adjacent sides, and a column's mcons have
the strip's long sides as neighbours of every end.

Fix: m1 strips and stubs 0.29 um wide (0.06 um each side); strips of a
0.15 um device still keep 0.15 um apart. A gate gets its own m1 stub only from
L = 0.6 um, where a 0.29 um stub clears both neighbouring columns by 0.14 um;
shorter gates are contacted at the bar's end or over a column that runs
downwards.
