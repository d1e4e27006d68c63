Common-mode margin lost to the vcm source impedance
===================================================

Fed from an ideal vcm, the common-mode loop had 75 degrees of margin at tt. Through the 10 kohm of the bias divider it had 69 degrees. The tail of the CMFB pair follows the sensed common mode, and the gate capacitance of MC2 drags the vcm net along with it, so part of the error signal cancels at high frequency.

The cmfb cell now holds a 2 pF MIM capacitor from vcm to vss. The vcm net still carries no DC load, and the margin is back at 75 degrees.
