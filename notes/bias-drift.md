# The bias that holds fc over temperature

## The problem
With the bench's fixed 10 uA mirrored to the DAC, a setting found at one
temperature drifts: at tt on the extracted core, (L, 36) gave 23.72 MHz at
-40 C, 19.83 MHz at 27 C and 17.50 MHz at 85 C (+19.6 %, -11.8 %; design
run on the extracted core with the sign-off's tt header and netlist, the DAC
and comparator as schematics, 2026-12-25; decks outside the repository, not
kept; every design run below was made so). The loop pairs' gm follows the mobility while C stays.

The current that holds fc at that setting was found the same way, with an
ideal reference in place of the bias block: relative to
15 uA at 27 C it is 0.675, 0.805, 1, 1.178 and 1.417 at -40, -10, 27, 55 and
85 C. It grows about as exp(0.0059 T), faster than linearly: the pairs run in
moderate inversion at the lock.

At 27 C the core alone moves fc by +0.84 % from 1.7 to 1.8 V and +0.70 % from
1.8 to 1.9 V with the reference held (vcm = 2/3 vdd moves the common modes,
the DAC's PMOS outputs see more Vds).

## The choice: a constant-gm bias, trimmed
A beta multiplier holds gm of its diode near 1 / R, so its current rises as
the mobility falls. Its resistor is res_high_po (body +0.514e-3 per degree),
and in sky130 the multiplier's current rises less than the pairs need, and
linearly (operating points of the block alone at tt, design runs): at L = 8
(strong inversion without velocity saturation) 0.733, 0.853, 1, 1.110, 1.226
over the same five temperatures; at the loop pairs' own density (L = 2, about
5 uA/um) 0.793, 0.891, 1, 1.072, 1.141, nearer PTAT.
Subtracting a constant (a copy of the bench's 10 uA) steepens it; a current
through a resistor from vdd, subtracted too, makes the reference fall with vdd
and cancels most of the core's own supply coefficient. A PTAT and CTAT mix was
not built: both parts are linear in T and the sum cannot be steeper than the
multiplier with a subtraction, while it needs an amplifier the multiplier does
not.

Design runs at tt (extracted core, decks outside the repository, not kept),
setting held, fc at -40, -10, 27, 55, 85 C (MHz), peak to peak over the range,
and fc's change for 1.8 to 1.7 and 1.8 to 1.9 V:

| candidate | fc over T | p-p | supply |
|---|---|---|---|
| the old bias (the bench's 10 uA mirrored, 15 uA), (L, 36) | 23.72, -, 19.83, -, 17.50 | 31 % | -1.09, +0.99 % at (H, 18), from design-review E9 |
| an ideal 15 uA in the bias's place, (L, 36) | - | - | -0.83, +0.70 % |
| A: multiplier at the pairs' density (XN1 1.5/2, K 4), a quarter subtracted, (L, 36) | 20.15, 20.09 (0 C), 19.85, 19.48, 18.99 | 6.1 % | -1.9, +1.5 % |
| B: multiplier at L = 8 (XN1 5/8, K 4), bench copy subtracted, (L, 36) | 19.25, 19.69, 19.78, 19.61, 19.26 | 2.75 % | -1.08, +0.93 % |
| C: B with the supply subtraction, (L, 36) | 19.15, 19.61, 19.71, 19.56, 19.22 | 2.96 % | -0.74, +0.57 % |
| D: C with a cold knee (the bench copy less the multiplier's, rectified, added), (L, 36) | 20.18, 19.97, 20.26, 20.18, 19.86 | 2.01 % | -0.62, +0.45 % |
| C in range H, (H, 20) | 17.94, 19.17, 20.07, 20.43, 20.56 | 14.6 % | -0.72, +0.60 % |
| C without the bench copy in range H, (H, 20) | 21.71, 22.03, 22.14, 22.06, 21.84 | 1.97 % | -0.67, +0.55 % |

D was not taken: its knee sits where the multiplier's copy equals the bench's,
and the multiplier's current at 0 C is 14 % lower at ss and 24 % higher at ff
than at tt against the bench's constant 10 uA, so the knee moves by tens of
degrees, and the wrong way (ff needs the most help at the cold end, and its
knee moves colder). Range H needs its own slope (notes/bias-range-slope.md):
the block has a slice input and switches the constant part per range.

## The drift bench over the corners, and the three attempts
The drift bench (benches/drift.py) on the extracted core, `signoff sim
signoff/lawtune.toml drift --corner ... --samples 0` (2026-12-25), worst
drift of the three calibration temperatures:

1. One law for both ranges (C, XP3 3 copies): tt 11.4 % (range H at tt), ss
   2.63, ff_cold 5.86, ff_hot 5.73 %; supply step 0.63 to 0.82 %.
2. Range H without the bench copy (2.25 copies in H): tt 3.99 % (range H at
   tt, code 21 to 23); the other corners were not run.
3. The trims per range, in three sizings:
   - range H 2.75 copies less 0.48 uA, range L 2.94 copies less 3.1 + 0.48 uA
     (subtracted copies of widths 0.5 and 2.8 um against XM1's 8 um, whose
     ratios narrow-width effects set): tt 4.13, ss_hot 2.19, ff_cold 3.97,
     ff_hot 3.87 %;
   - the same with the copies made of XM1's own 0.5 um fingers (1 and 5 of
     16): tt 3.17, ss_hot and ss_cold 2.04, ff_cold 4.83, ff_hot 4.77 %;
   - with 1 and 4 fingers (ip/lawtune_bias.spice): tt 3.82, ff_cold 4.07 %
     (tt and ff_cold run); the sign-off run's figures at every corner are in
     README.
   The supply step stayed within 0.62 to 0.80 % in each.

The shapes that are left are all bows: at the setting found at 27 C, fc at
-40, -10, 27, 55, 85 C relative to 27 C is -1.3, +0.1, 0, -1.1, -3.1 % (tt),
-1.2, -0.1, 0, -0.6, -1.9 % (ss_hot) and -4.0, -1.3, 0, -0.2, -1.2 % (ff_cold).
Fitted each with its own tilt alone they leave 2.27, 1.58 and 2.50 % peak to
peak; with a common square term of about 2.2 % at +-62.5 C from 27 C they
leave 0.2 to 0.25 %. So the row needs a convex term in the reference whose
shape holds over process, and a slope that follows the corner (tt wants
+0.015 % a degree more, ff -0.02 % less). The convex generators looked at
each move with the resistor corner (+-14 % in the kit) or the multiplier's
current: the knee above, a weak-inversion device under-driven by a resistor's
drop (its size moves by about 40 % for 14 % of the drop), the vertex of a PTAT
and CTAT difference (about 14 C of travel for 7 % of Vgs). The loop pairs'
degeneration that the IM3 work plans changes the law the pairs need, so the
convex term is left for after it. The drift row stays in signoff/pending with
these figures.
