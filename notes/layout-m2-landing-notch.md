# m2 tracks narrower than their via landings

Figures of the failing design or attempt below come from its runs at the time, not repeated.

Magic's met2.2 (170 places) and KLayout's m2.2 failed in the channels,
mostly in the switch row's lower channel.

Cause: tracks were 0.30 um tall while the m2 landings of via1 and via2 are
0.37 um square, so landings stood out of the track by 0.035 um and two
landings 0.4 um apart left 0.03 um notches.

Fix: tracks 0.37 um tall, the landings' own height, and lanes 0.52 um apart
(0.15 um of m2 spacing between lanes).
