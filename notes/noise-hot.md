# Input-referred noise at 85 C

The whole-circuit calibration run (`signoff run signoff/lawtune.toml`, cal
bench, schematic) gives 145.6 nV/rtHz at tt but 171.9 at ff_hot and 171.8 at
ss_hot, against the specification's 160.

Cause: a quick .noise of the core alone (a design deck outside the repository,
not kept; ideal tail currents, 1.7 V, 85 C, ff
models, tails at the ff_hot found code) ranks the contributions the same way
at both corners: the four loop-pair devices (Gm1 and Gm2 inputs) first, then
the fixed PMOS loads of Gm1 and Gm2, which run at gm/ID 8 against the pairs'
6 and so add about 1.3 times the pair noise. At 85 C kT is 19 % higher, and
because calibration pins gm to w0 C, gm cannot rise with the current to make
up for it; at ss_hot the search also pins at code 63 below 20 MHz.

Status: open. Ways to close it, for the corner work: scale C and the loop
currents up together (noise falls as 1/sqrt(gm); the power row leaves about
0.75 mW at tt), and run the fixed loads at a lower gm/ID once the common-mode
plan leaves them the headroom.
