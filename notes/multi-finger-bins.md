# Multi-finger devices picked the wrong model bin

The first core netlist failed its operating point with "Vsat at current
temperature is not positive" on an nfet_01v8 of W=6, L=1, nf=3.

Cause: ngspice chooses the BSIM4 bin of a kit device from its total width,
while the model evaluates each finger at W/nf. A finger narrower than the
chosen bin's lower edge is extrapolated, which either fails the parameter
check or gives a wrong current without any message. In a direct comparison at
tt (VDS 0.6 V) a W=120 nf=40 device carried 5 to 11 % more than 40 single
3 um fingers; for the pfet it carried 11 to 16 % less. Devices whose fingers
are 7 um or wider (the top width bin) agree to 1e-6.

Fix: every device with fingers narrower than 7 um is written with nf=1 and
its total width; its ad, as, pd and ps stay those of the folded layout.
Devices with wider fingers keep their nf.
