# Tuning range at ss_hot

On the design before the coarse step (one range, the DAC of that time; runs of
that design, not repeated) the whole-circuit calibration (`signoff run
signoff/lawtune.toml`, cal bench, schematic) found code 63 at ss_hot and ended
at 17.55 MHz, missing the
specification's 19.4 to 20.6 MHz. The other corners landed between 20.13 and
20.34 MHz (codes 8 to 40).

The code sweep at tt (`signoff sim signoff/lawtune.toml sweep --corner tt`)
spanned 13.02 MHz at code 0 to 23.37 MHz at code 63; fc at the reset code was
19.55 MHz at tt, 15.10 at ss_hot and 26.92 at ff_cold.

Cause: the loop pairs run in strong inversion, so fc grows only as about the
square root of the tail current, and the DAC of that time was linear with its reset
at code 32. Its code-63 current (1.57 times the reset current) lifted fc by
20 % at tt, while ss_hot needed 32 %. Quick .ac runs of the core alone with ideal tail currents at ss_hot (1.7 V,
85 C, high MIM; design decks outside the repository, not kept) gave 15.5 MHz
at the reset current and only 18.4 MHz at 2.2 times it, where the Gm1 tail
already left saturation (the core of that time).

Fix: one coarse bit that switches a half-width slice in parallel with every
input pair at the slow end (notes/coarse-step-comparison.md), wider tails
(XMT1 540 um) and a DAC of 13 fixed units at 0.75 uA. The SAR votes the coarse
bit first at code 20 (rtl/lawtune_sar.sv). With it ss_hot locks in range H (cal on the schematic, `signoff sim
signoff/lawtune.toml cal --schematic --samples 0`, run S of notes/review.md,
2026-12-24: code 32, 19.95 MHz; on the extracted core code 38, run X). The sweep bench on the extracted core at ss_hot
(`signoff sim signoff/lawtune.toml sweep --corner ss_hot`) gives range L 8.65 to
18.20 MHz and range H 10.02 to 23.18 MHz; range L at code 56 lies 6.5 % above
range H at code 20 (overlap_pct), so whichever range the vote picks holds
20 MHz.
