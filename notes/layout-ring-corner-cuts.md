# Tap ring corners: overlapping contacts

The first DRC run of the drawn core failed licon.1, licon.3, ct.1 and ct.2 in
KLayout, and the tap-contact width and spacing rules in Magic, all on the two
vertical tap bands at the core's sides.

Cause: each vertical band drew its licons and mcons at its own pitch along its
whole length, so where a horizontal band of a row crosses it the two bands'
cuts overlapped into non-rectangular, too-close contacts.

Fix: a vertical band leaves out its cuts within 0.5 um of every crossing band;
the tap diffusion, li and m1 still run through, so the ring stays one net.
