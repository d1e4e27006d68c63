NF estimate with the source at 290 K
====================================

A noise figure takes the source at the standard temperature of 290 K. The post script of
`rx_noise` took the source's noise as 4kT x 50 ohm at the corner's own temperature, in the RF
noise factor and in the baseband part referred through the gain, so the estimate read 0.65 dB low
at 85 C and 0.4 dB high at -20 C. With the source at 290 K the circuits of e9b94bd read:

.. list-table::
   :header-rows: 1

   * - Corner
     - NF estimate (dB)
     - RF part, folded
     - Baseband part
   * - tt
     - 5.71
     - 2.75
     - 0.97
   * - ss_hot
     - 6.67
     - 2.90
     - 1.75
   * - ss_cold
     - 6.07
     - 2.35
     - 1.70
   * - ff_cold
     - 5.47
     - 2.68
     - 0.84
   * - ff, 1.32 V, 85 C, bcs passives (x_ff_hot)
     - 6.50
     - 3.32
     - 1.15
   * - ff, 1.08 V, 85 C, bcs passives (x_ff_hot_low)
     - 6.19
     - 3.01
     - 1.15
   * - tt, 1.08 V, 85 C (x_tt_hot_low)
     - 6.22
     - 2.93
     - 1.25

The parts are noise factors, and the estimate is their sum. The noise was split device by device
from ngspice's `.noise` contributions in copies of those runs. At ss_hot the baseband output noise
is 42% the TIA's two input sinks, 27% the OTA's input pair, 17% its first-stage loads and 13% R_F.
At x_ff_hot the sinks take 55%. In the RF part, against the source's own noise, the LNTA's pMOS
adds 0.43 at ss_hot and 0.51 at x_ff_hot, R_FB 0.24 and 0.30, the LNTA's nMOS 0.25 and 0.29, and
the notch paths 0.03 and 0.09.

The sinks cannot be made quieter at their current. At the hot corners their drains sit at 0.24 V
against 0.18 V (ss_hot) and 0.20 V (x_ff_hot) of saturation voltage, so neither a lower gm/Id nor
a degeneration resistor fits, and a lower output common mode would cost the TIA outputs their
blocker swing.

Attempts, each `rx_noise` at ss_hot and x_ff_hot on copies of the run netlists, NF in dB, with
the receiver benches named where they were run on the schematics changed the same way:

1. OTA first stage (tail, input pair and loads) 1.5 times wider at 1.5 times the current, the
   Miller capacitors 1.5 times larger and the nulling resistors 1.5 times lower, so the unity-gain
   frequency and zero stay: 6.46 and 6.39.
2. The same at twice: 6.29 and 6.33. Compression at x_ff_hot_low rose from 2.09 to 2.29 dB.
3. The TIA sinks and their diode at twice the length and width: 6.71 and 6.44, worse at ss_hot.
4. The LNTA's gate bias resistors from 5 to 10 kohm: 6.61 and 6.42. Both also load `rfin`, and
   with attempt 2 S11 at ss_hot read -7.58 dB against -7.65 dB for attempt 2 alone.
5. The servo's r_0 from 0.85 to 0.81 um, about 5% more LNTA gm: 6.64 and 6.37, and 6.26 and 6.21
   with attempt 2. Over the mismatch samples the LNTA's gm would reach about 124.6 mS against the
   project's 125 mS.
6. The OTA's first stage at three times: 6.16 and 6.27.
7. Attempt 6 with r_0 at 0.825 um, about 2% more LNTA gm: 6.14 and 6.19, and at every locked
   corner the receiver met what it met before (`signoff run --only spec` on commit 247b614). At
   the 85 C crossings, though, the compression rose from 2.18 to 2.40 dB (x_ff_hot), 2.09 to
   2.53 dB (x_ff_hot_low) and 1.63 to 1.80 dB (x_tt_hot_low), and the test-mode error at x_ss_bcs
   from 14.1 to 15.3%. One change at a time at x_ff_hot_low, the OTA alone gave 2.47 dB and r_0
   alone 2.12 dB. The Miller capacitors, three times larger, take more of the output stage's
   current at 80 MHz, which attempt 8 bears out, and the servo also biases the preselect's pMOS,
   the only change here that `pre_test` sees. Left out.
8. Attempt 6 with the output stage (M5 and M6) 1.5 times wider at 1.5 times the current, and the
   gate resistors of attempt 4: 6.09 and 6.17. Compression at x_ff_hot_low and x_ff_hot fell to
   1.94 and 2.12 dB, but at ss_cold it rose from 5.41 to 5.52 dB, over the tenth that a listed
   miss may lose, so it was left out. Without the gate resistors, 5.45 dB at ss_cold.
9. Attempt 8 with the output stage 1.25 times wider (M5 31 units, M6 37): 6.09 and 6.17, and
   compression 5.37 dB at ss_cold and 2.16 dB at x_ff_hot_low. This is the design.

Attempt 9 reads 5.36, 6.09, 5.46 and 5.19 dB at tt, ss_hot, ss_cold and ff_cold in the clean-clone
`.ci/run` of c3980de, whose circuits are those of 43d0c43, and 6.17, 5.79 and 5.78 dB at
x_ff_hot, x_ff_hot_low and x_tt_hot_low in the crossed-corner table. Against e9b94bd, at every
locked corner the gain rose by 0.09 to 0.13 dB, the flatness fell by 0.06 to 0.14 dB and the
compression by 0.03 to 0.07 dB, while S11 rose by 0.04 to 0.08 dB (still met at ff_cold, at
-10.09 dB). At x_ff_hot, x_ff_hot_low and x_tt_hot_low the compression reads 2.23, 2.16 and
1.60 dB against 2.18, 2.09 and 1.63 dB. The power at tt rose from 45.9 to 51.1 mW, the TIA's
differential phase margin at ss_hot fell from 66.1 to 64.2 degrees, and the test-mode error at
ss_hot rose from 9.99 to 10.23%.

An estimate made outside the project's benches on e9b94bd, which adds the input conductance that
the transistors show at LO+10 MHz and the overlap of adjacent preselect gates at the fast hot
corners (6.9 ps at their mean at x_ff_hot), read up to 0.3 dB above `rx_noise` there. It was not
run here. The margin left at x_ff_hot is kept for it.
