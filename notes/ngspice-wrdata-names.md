# ngspice file names built from two variables

The first sweep and ring decks over both coarse settings wrote their records
as `sweep_coarse$s""_code$c` and then `sweep-coarse$s-code$c`. ngspice wrote
files with the quotes in their names in the first case and stopped with
"s-code: no such variable" in the second: a variable's name runs on through
'-' and '_'.

Fix: one number per setting, k = 100 coarse + code, computed with `let` and
turned into a variable with `set`; the records are sweep_setting$k and
ring_setting$k, and the post scripts read the same names.
