# Start-up: holding Gm2 off through the DAC crashed BP at the release

Figures below come from design runs of that attempt (2026-12-24, extracted core of the
tree of the time, whole IP with the SAR co-simulated, tone on, supplies in 100 ns), not
repeated and not kept.

The first start-up path held Gm2's whole bias off while rst_n was low: one NMOS in the
DAC pulled Gm2's reference (itail2) to vss, which takes Gm2's tail, its load reference
(XMB2) and its CMFB sense tails off together, so that GmIn's CMFB set BP and Gm1's set
LP first. In reset the core settled as intended, but slowly: BP sat near vss until
1.6 us at tt (GmIn's load-gate node, 13 pF of long-L PMOS gates on a 4.5 uA reference,
slews at about 0.5 V/us) and reached vcm only at 3.2 us. At the release Gm2's tail came
on in about 50 ns, while its load-gate node (22 pF at 34 uA) took about 0.5 us to leave
the PMOS threshold: the tail pulled BP from vcm to 45 mV above vss within 0.4 us at tt, LP went to
vdd, and the vote's first sample at the release plus 1.8 us found BP's CM 8 mV above
vcm and LP's 17 mV above it at tt, and 32 mV below and 163 mV above at ss, -40 C, 1.7 V.

Cause: from outside the drawn core the tail and the loads of Gm2 can only be released
together, through the one reference node that they share, and the loads' gate node is
ten times slower than the tail's. No ramp on that node helps: the loads stay off until
their gate has fallen a PMOS threshold, while the tail conducts from the start.

Fix: no hold. While rst_n is low the DAC gives GmIn four times its reference current
(ip/lawtune_dac.spice, XMOB and XSB), so that GmIn's load-gate node slews four times
faster and BP's and LP's common modes are within 30 mV of vcm by 1.65 us at tt and at
ss, -40 C (design runs of the time), well before the release; the
release then drops GmIn's current and loads the vote's setting, a step that settles in
about 1 us, inside the first settling time of 1.8 us. The datasheet lets rst_n go 2 us
after the supplies and ibias are good; the start-up bench (startup_cm, startup_amp)
reads the core at the vote's first sample at every corner.
