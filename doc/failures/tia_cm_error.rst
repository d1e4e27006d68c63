TIA output common mode 25 to 49 mV off vcm
==========================================

The output common mode settled 25 mV below vcm, and 49 mV after the first-stage loads were lengthened. M5 was mirrored from loads of another length, so its current drifted away from the current that the CMFB diode had been sized to deliver. The diode-loaded error amplifier gives a common-mode loop gain near 10, which leaves most of that mismatch as offset.

M3 and M5 now share L = 0.3 um at a 1:5 ratio, and the CMFB tail is 6 units of the bias diode. The error is 1 to 8 mV at every sign-off corner (tia_start).
