# Comparisons in the ngspice control block

The first cal bench computed the found code with expressions such as
`v(xip.code0)[last] > 0.85`; ngspice took `>` as an output redirection,
wrote files named after the right-hand side and left the code undefined.

Fix: the control blocks use the `gt` and `lt` operators, and keep values that
later analyses need in `set` variables, because a vector such as `code`
belongs to the plot it was made in and is gone after the next analysis.
