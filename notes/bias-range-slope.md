# One temperature law for both coarse ranges

Failure: with one reference law, trimmed on range L at tt (the bench's copy
subtracted in both ranges), the drift bench at tt found range H at every
calibration temperature and fc at the setting found at 27 C, (H, 20), rose
from 17.94 MHz at -40 C to 20.56 MHz at 85 C: 11.4 % worst drift, against
2.6 % for range L's setting found at 85 C ((L, 43), 19.81 to 20.53 MHz)
(`signoff sim signoff/lawtune.toml drift --corner tt --samples 0` on the
extracted core, 2026-12-25).

Cause: in range H each loop pair's slice is on, so the pairs run at 2/3 of
their density, nearer weak inversion, where gm follows the current more
closely and needs a reference that rises less with temperature; at the low
codes the lock takes there, fc moves with nearly the first power of the
current at -40 C.

Fix: lawtune_bias has a slice input. In range H the constant part XMSUB and
the output finger XP3B are switched out (a PMOS on XP3B's source, an NMOS in
series with XMSUB, an inverter), so range H gets 2.75 copies of the
multiplier's branch less 1/16 of the bench's 10 uA and the supply part, range
L about 2.94 copies less 5/16 of the bench's and the supply part
(ip/lawtune_bias.spice). The drift bench at tt then gave 3.99 % in range H
with 2.25 copies, and with the final sizes the sign-off run of .ci/run on a
clean clone of 599530d gave 2.04 % at ss_hot and ss_cold (range H) and 3.82
to 4.07 % in range L (notes/bias-drift.md, notes/review.md).

Later (notes/im3-ranking.md): the slices became a quarter of their pairs, so
range H runs at 4/5 of range L's density; the range-H trim above was not
redone, and the drift bench reads 4.69 % at the slow corners (sign-off run
of .ci/run on d72b7df, signoff/pending). The reference is rebuilt for the
final pair by the temperature-bias work.
