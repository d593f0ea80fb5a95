# Multi-finger devices picked the wrong model bin

Figures of the failing design or attempt below come from its runs at the time, not repeated.

The first quick runs of the core failed their operating point with "Vsat at
current temperature is not positive" on an nfet_01v8 of W=6, L=1, nf=3, and a
W=120 nf=40 device carried 5 to 11 % more than 40 single 3 um fingers, with
no message.

Cause: those quick decks were run without the kit's ngspice init file. Without
`set ngbehavior=hsa`, ngspice picks the BSIM4 bin of a kit device from its
total width while the model evaluates each finger at W/nf, so a narrow finger
is extrapolated outside its bin.

Fix: every ngspice run of the project starts with the kit's init settings.
signoff writes them for its own runs; design decks outside it copy
$PDK_ROOT/sky130A/libs.tech/combined/spinit to .spiceinit in their run folder.
With them a W=120 nf=40 device carried exactly 40 times one 3 um finger (the
same quick decks, not repeated), and the core keeps its true finger counts.
