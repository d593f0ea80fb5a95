# MIM units carried 74 fF of false wiring each

Figures of the failing design or attempt below come from its runs at the time, not repeated.

With every unit's top plate covered by a full m4 sheet (as the kit's own
generator draws it), `signoff run signoff/lawtune_core.toml --only pex`
reported about 700 fF of wiring on each of bpp, bpn, lpp and lpn, against the
schematic's 60 to 65 fF estimates: 370 fF from bpp to vss and 155 fF from
bpp to k1p alone.

Cause: Magic keeps the capm on a plane of its own and counts m4 over the
bottom plate as m4-to-m3 overlap (84 aF/um2), about 74 fF for a 30 um unit,
although the top plate between them, on the same net as the m4, shields it.

Fix: each top plate is contacted by m4 stripes 0.8 um wide, two to four per
unit, over columns of via3, instead of a sheet. The extraction of that one-row
layout then gave bpp 373, bpn 367, lpp 404 and lpn 371 fF in all (bpp to vss
160 fF); the rest is real wiring: the bus lanes, the m3 risers and the m2
tracks in the rows. The stripes stay in the two-row array
(notes/layout-mim-two-rows.md), whose extraction (the sum of the extracted
capacitors on each net in build/signoff/lawtune/netlists/lawtune_core.spice
of the run of .ci/run on a clean clone of 0264b27, 2026-12-24) gives bpp 548,
bpn 536, lpp 471 and lpn 496 fF, bpp to vss 189 fF.
