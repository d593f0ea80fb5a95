# m3 within 1.34 um of a MIM

Figures of the failing design or attempt below come from its runs at the time, not repeated.

Magic's capm.11 (8 places) and KLayout's m3.2 failed at the bottom-plate
exits of the Cf and Cf-step units.

Cause: the exit was a 1 um tab under the plate with two 0.4 um strips and
their 0.5 um via2 landings just below it. Magic checks every m3 edge within
1.34 um of the capm except the plate's own surround, connected or not, and
the tab's lower edge and the landings sat 1.0 to 1.2 um from the capm; the
landings also left a 0.2 um notch under the tab.

Fix: each plate leaves through one 0.4 um strip that is part of the plate;
the top plate's via3 landing sits 1.85 um beyond the capm, and risers keep
out of the units' rows by 2 um or more.
