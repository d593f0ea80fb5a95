# Loop pairs at L = 3 um raise Q

Figures of the failing design or attempt below come from its runs at the time, not repeated.

Lengthening the loop pairs from 2 to 3 um (for output resistance) raised Q
by about 1.5 at every corner in design runs of the core (probe deck under
build/, not kept), with Cf and gin_b unchanged.

Cause: the pairs' gate capacitance and the BSIM transcapacitance give each
integrator an excess phase that grows with W L Cox / C. A longer pair at the
same gm needs more W L, so the excess phase, which enhances Q, grows with it.

Fix: the pairs stay at L = 2 um; output resistance comes from the loads at
L = 6 um instead.
