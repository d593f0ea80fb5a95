# res_high_po of W=0.35 extracts as res_high_po_0p35

Figures of the failing design or attempt below come from its runs at the time, not repeated.

Magic extracts the drawn 0.35 um x 35 um poly resistors XRMP and XRMN as
sky130_fd_pr__res_high_po_0p35 l=35, while the schematic writes
sky130_fd_pr__res_high_po W=0.35 L=35. signoff's LVS matches them (resistor
bodies are not compared), but the two kit models differ: one ngspice
operating point with the kit's tt library and 1 V across each (a deck outside
the repository, not kept or repeated) gave 34.97 kohm for the schematic's
device of that time and 39.28 kohm for the extracted one.

The drawn body is 35 um between the 2 um contact slots, as the kit's own
generator draws it. Only a width outside 0.34 to 0.36 um would extract as the
generic res_high_po, and that would no longer be the schematic's 0.35 um.

The schematic now names sky130_fd_pr__res_high_po_0p35 with L=35 and no W,
so that schematic and extracted runs use the same model; the layout script
takes the body width from the model's name.
