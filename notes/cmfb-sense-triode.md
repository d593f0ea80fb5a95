# CMFB reference device in triode at a high common mode

Figures of the failing design or attempt below come from its runs at the time, not repeated.

With vcm raised to 3/4 of vdd (for the tails' headroom) the LP common mode
drifted away from vcm at ss_hot in design runs of the core (probe deck under
build/, not kept): the reference device of the sense pair (XMA1R, gate at
vcm) left saturation.

Cause: the reference device's drain is the CMFB diode node cm1, one PMOS Vsg
below vdd. At ss, 85 C and 1.7 V that Vsg is about 1.1 V, so the drain sat
near 0.6 V while its gate sat at 1.28 V: VDS below VDSsat (probe runs of that
design, not repeated). The sense pair's
other drains went straight to vdd, so the two sides also saw different VDS
and DIBL shifted the sensed common mode.

Fix: vcm back to 2/3 of vdd (the tails keep at least 172 mV above VDSsat with
the wider XMT1 and XMT2, run O of notes/review.md), and each sense side's vdd drain loaded by its own PMOS diode
(XMD1X, XMD2X, XMDIX, matching the CMFB diodes) so both sides of every sense
pair see the same VDS.
