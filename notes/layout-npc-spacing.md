# Gate bars of one island: NPC closer than 0.27 um

Figures of the failing design or attempt below come from its runs at the time, not repeated.

KLayout flagged npc.2 (four places) on islands whose fingers have two gate
nets, such as a CMFB pair.

Cause: every gate bar had its own NPC rectangle, 0.1 um beyond its
contacts; two bars of one island 0.29 um apart left less than 0.27 um between
their NPC.

Fix: one NPC rectangle over all gate bars of an island. Islands stay 0.7 um
apart, so NPC of neighbouring islands is 0.5 um apart or more.
