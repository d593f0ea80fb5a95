# IM3 at the cold corners misses the design target

Figures of the failing design or attempt below come from its runs at the time, not repeated.

The design target for IM3 on the schematic is -46 dBc at every corner (two 25
mVpp tones, code held; the specification's limit is -40 dBc). The cal bench on
the schematic (`signoff sim signoff/lawtune.toml cal --schematic --samples 0`)
gave -41.6 dBc at ss_cold and -42.5 at ff_cold; on the extracted core
-41.7 (ss_cold) and -43.8 (ff_cold), and -41.4 to -45.8 over eight mismatch
seeds at each.

Cause: IM3 follows the loop pairs' overdrive at the found setting, and the
cold corners lock at the lowest: ff_cold at code 10 to 13 of range L, and
ss_cold at code 14 to 18 of range H, about 130 to 150 mV of overdrive (read
off probe runs of the design at the time, not repeated). ss_cold took range H
then, on a coarse vote read before the core had settled (with the start-up
fixed it takes range L, notes/review.md, E1), where the wider pairs (slice on)
run at two thirds of the density. The code held for the vote cannot rise
above 20: range L at code 56 must stay above range H at the held code
(notes/tuning-range.md). A design run with every pair 0.8 times as wide
(build/explore, not kept) lifted the overdrive but left ss_hot below 20 MHz
at code 56 of range H.

Status: a miss of the design target, written down in notes/review.md; the row
(-40 dBc) is met with 1.4 dB to spare at the worst seed. Ways to close it: a
degenerated input pair (more linear range for the same gm), or a second
coarse step that lifts the fast and cold corners' overdrive.

Later (notes/im3-ranking.md): the loop pairs' overdrive at the cold locks
was ranked as the dominant share, and the slices went from half to a quarter
of their pairs, so range H runs at 4/5 of range L's density. ss_cold's
found setting reads -44.6 dBc on the extracted core (cal bench, 78e7d65),
still short of -46; the misses and their attempts are listed there and in
signoff/pending.
