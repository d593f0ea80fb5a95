# Dummy fingers inside each matched group's diffusion

Figures of the failing design or attempt below come from its runs at the time, not repeated.

The floorplan drew its dummies as separate diffusions ("~2" islands). Inside
each group's own diffusion the outermost fingers therefore sat at a
diffusion end: XMG1P, XMG2P, XMBP and the slices XM1SP and XM2SP held both
end fingers of their diffusions while their partners held none, a systematic
LOD and STI difference between the halves of a pair that Magic's extraction
does not show.

Fix: a dummy finger at both ends of every matched group's diffusion ("~1"
first and last in an island), and the script refuses a floorplan in which
the devices of a group in MATCHED have unequal numbers of fingers next to a
diffusion end. Every matched device now has none.

## Dummies tied to the rail beside a signal column fail LVS

A first version tied every dummy's gate and outer column to the row's rail,
whatever the column it continues. `signoff run` on a scratch configuration
that names the scratch GDS (the checks of
`signoff run signoff/lawtune_core.toml --only lvs`) failed: nfet_01v8 77 in
the layout against 54 in the schematic, pfet_01v8 40 against 30 (parallel
ones as one), and bpp, bpn, lpp and lpn each with extra source/drain
terminals.

Cause: signoff's LVS drops a dummy only when its gate, source and drain are
on one net. A rail-gated dummy beside a column on another net is an off
transistor from that net to the rail, which the schematic does not have.

Fix: a dummy's gate and both its columns take the net of the column that it
continues; its gate bar is joined on li to its outer column, so it needs no
contact stub. LVS then matched (66 shorted devices in Magic's netlist,
dropped; 52 in the drawing below).

## Dummies on filter nodes

A dummy on a net other than the rail loads that net with its gate and outer
column. The loads as first drawn (islands ending on one half's drain at each
end) put six load-sized PMOS dummies on each of bpp and bpn and four on lpp
and lpn. One ngspice .ac at tt (a deck outside the repository, not kept)
gave 0.13 to 0.17 pF for one 16.38 x 6 um pfet_01v8 with gate, source and
drain at 0.6 to 1.2 V and its well at 1.8 V, so about 0.9 pF on bpp against
C1's 9 pF, and 9.6 fF for a damping-pair NMOS finger (2.55 x 2 um) at 0.9 V.

Fix: every load island ends on vdd. Ending on the rail makes every device's
fingers come in pairs around a drain column; Gm1's and Gm2's loads then keep
one P/N centroid with their mirror diode inside the same diffusion, while
the CMFB loads (10 and 10 fingers) and GmIn's loads (6 and 6) cannot: their P
and N centroids are 1.3 and 4.2 um apart. Non-rail dummies are left on
shared or quiet nodes: the input and signal pairs' tail nodes, the CMFB
diode side cx1, cx2 and cxi, the tail mirrors' odd-fingered drains, pbi,
and the damping pair (two on bpp, 2.55 um fingers) and its slice (two on
bpn, 2.1 um fingers), whose finger widths differ.

DRC (KLayout deck and Magic) was clean on the first run of each version. The
final drawing: `make layout`, then
`signoff run signoff/lawtune_core.toml --only drc,lvs`: drc and lvs pass,
350.0 x 212.7 um (0.0744 mm2), 2026-12-25.

Later drawings (same rules, figures of their own runs): with the quarter-size
slices (notes/im3-ranking.md) each input pair and its slice take two
diffusions, 56 dummy fingers in all against 52 above; the damping slice's
dummies (two on bpn) are 0.735 um fingers, against the pair's 2.55 um on bpp,
so that asymmetry is smaller than the 2.1 um fingers above gave. With Gm1's
and Gm2's tails three times as wide (notes/cm-top-codes-unstable.md) those
tails take a row of their own. The figures of the current drawing are in
notes/review.md (E4, B5 and E6).
