Disabled LNTA pulling down the servo line
=========================================

With the LNTA gate fed as a voltage from the gm servo, disabling the LNTA grounded its gate
through the 5 kohm bias resistor and drew about 120 uA out of the servo's high-impedance output.
The servo's node fell by 0.1 V in `pre_test`, where the LNTA is off in both modes, and the
preselect bias that the same servo sets moved with it.

A pMOS pass device (4 um, gate on the inverted enable) now opens the gate line inside the LNTA
when it is disabled. The servo output reads 0.6825 V at tt with the LNTA on and off.
