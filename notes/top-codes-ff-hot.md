# The top codes at ff_hot

Failure: with the bias that tracks temperature, the model bench at ff_hot
stopped on its own record check ("settings[8].gin_b below 0", range L at code
63), and the sweep bench there read Q 5.9 at (L, 44), 2.6 at (L, 46) and 1.3
at (L, 60), with range L at code 56 3.8 % below range H at code 20 instead of
above it (`signoff sim signoff/lawtune.toml model --corner ff_hot` and `sweep
--corner ff_hot`, extracted core, 2026-12-25). On the schematic core at
(L, 63) (`optable --corner ff_hot --schematic --at slice=0 --at code=63`)
Gm2's tail sat 109 mV and its loads 311 mV into triode and BP's common mode at
1.53 V against vcm at 1.13 V; at (L, 48) Gm2's tail was 43 mV into triode.

Cause: the reference now rises about 1.3 times from 27 to 85 C and is about
1.3 times higher at ff than at tt (the multiplier's current goes as
1 / (mobility R^2), and ff has the low resistor corner). ff_hot locks at code
15 of range L (29 DAC units), and the DAC's top, 76 units, is 2.6 times that;
the core at 1.7 V holds its common modes only to about 1.8 times its lock
current. With the fixed reference ff_hot locked at code 38 and the top was 1.5
times the lock.

What was done: no search reaches those codes at ff_hot (the lock is at (L, 15)
and the highest trial is (L, 32); the coarse vote picks range L there). The
core bench's row, Q at the code nearest 20 MHz, reads one of them ((L, 60),
20.06 MHz, Q 1.23) and misses at ff_hot; a search in that bench in place of the
sweep was tried and dropped, since the row asks for the nearest code. The
model bench leaves out of its grid every setting from the first whose BP or LP
common mode lies more than 100 mV from vcm, and the model refuses a search
that needs one (benches/model.py, working_settings). The finding stands in
signoff/pending (top-codes-ff-hot): the DAC's span was set for a fixed
reference and is now wider than the process spread needs, and the core's
headroom at high current is the IM3 work's to change.

Since then: the locked core_q row reads Q at the setting the calibration's
rule finds, and the core bench searches by that rule on .ac (561856d); it
finds (L, 15) at ff_hot, Q 9.401 on the extracted core (notes/review.md, E5).
With node sets at vcm in the cmfb and ring decks, their operating points at
ff_hot's code 63 are equilibria near vcm that are unstable
(notes/cm-top-codes-unstable.md).
