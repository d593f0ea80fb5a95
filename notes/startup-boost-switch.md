# Start-up boost: an NMOS switch at itail_in starved the boost at ss, -40 C

Figures from DC runs of lawtune_dac alone at the reset code, made outside the
repository's benches on 2026-12-24 and not kept.

The boost's first switch was an NMOS of W=1 L=0.15 between XMOB's drain and
itail_in, its gate at vddd. Its source sits at itail_in, about 0.75 V, so its
threshold with body effect is about 0.9 V against a gate drive of 0.95 V at
1.7 V and -40 C: there it dropped 0.92 V, XMOB left saturation, and itail_in
rose only 2.2 times (4.74 to 10.64 uA) instead of four; at ss, 85 C it dropped
0.78 V (3.9 times).

Cause: an NMOS pass device on a node 0.75 V above ground has too little gate
drive from a 1.7 V supply.

Fix: a PMOS switch of W=8 L=0.15 on XMOB's source side, gate on boost_n (low
while rst_n is low, driven by a kit buffer): its Vsg is the whole vddd and its
drop about 5 mV at 15 uA, so the boost is four times at every corner. The
design runs of the start-up quoted in notes/review.md were made with the first
switch; the sign-off's start-up bench runs the second.
