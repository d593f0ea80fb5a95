# Coarse-step plates and their switches on different tracks

The first extraction left k1p, k1n, k2p and k2n unmatched: each coarse-step
unit's bottom plate and its switch drain were separate nets.

Cause: the plates come up into the switch row's lower channel, while the
switch drains, as drains, took the upper channel; no riser joins the two
channels of a row above the array.

Fix: the nets of the switched plates run in the switch row's lower channel,
and the row's vss columns go up to its top ring instead.

The coarse step and its switch row have since left the netlist; the script no
longer draws this case.
