Model gain with the textbook four-path translation
==================================================

The first cut of the behavioural model took every parameter from small-signal block benches
with the LO stopped: the LNTA as a two-port, G_M,P, r_o,P and the hold from the preselect's
normal and test modes, R_N and C_N as drawn, the mixer's on-resistance and coupling capacitor
with one switch held on, and the TIA's feedback network and input impedance. The notch and the
mixer input were translated to the LO with the ideal 2/pi^2 of four 25% phases. On the working
tree after f252fe3 at tt it gave 33.09 dB of gain against 29.85 dB from `rx_twotone`, 3.2 dB
high, and an S11 of -5.3 dB.

The cause is the switching. With the LO running, the notch path's admittance at LO+10 MHz read
1.88 + j1.23 mS against 0.16 + j1.87 mS from the ideal translation, so the preselect loads `rfin`
far more than the ideal paths do. The mixer's input, less its coupling capacitor, read
17.6 + j0.5 ohm against 7.4 + j5.2 ohm, because the current that arrives while no switch
conducts charges the switch node. The same effects were found earlier in the NF estimate
("NF estimate referred through its own gain").

The model now takes both switching blocks from one short transient with the LO running
(`benches/model/switching.sp`, tones at LO+10 and LO+30 MHz): the notch as its translated
path behind a switch resistance with a resistive shunt beside it, the harmonics' share, and the
mixer as its translated baseband behind a switch resistance with the switch node's capacitance
beside it. Each has three parameters fitted to the two offsets, and the fit's worst miss is
printed (`notch_fit_pct`, `mixer_fit_pct`). The mixer factor is read at LO+10 MHz. With these
the model reads 30.25 dB at tt, 0.39 to 0.53 dB above the transistors at every corner.

The model's droop from LO+10 to LO+30 MHz is 1.1 to 1.8 dB below the transistors' (2.26 against
3.40 dB at tt), since the mixer factor falls from 0.45 at 10 MHz to 0.41 at 30 MHz in the
transient and the model keeps the first. The model is held to the gain at LO+10 MHz only.
