Flatness between LO+10 and LO+30 MHz
====================================

The gain at LO+30 MHz is 3.3 dB below the gain at LO+10 MHz at tt and 3.95 dB at ss_cold on the
redesigned receiver, against 3 dB. Three parts add up. The preselect's notch droops `rfin` by
1.6 to 1.9 dB, because its input impedance at 30 MHz is only about three times that at 80 MHz,
where it must sink the blocker. The baseband's second-order response droops by 0.1 to 1.2 dB
depending on the corner. The rest, 1.1 to 1.7 dB, is lost at the LNTA output: the mixer's input
impedance rises toward the baseband resonance between 10 and 30 MHz, so more of the LNTA's current
stays in its own output resistance.

Attempts (`rx_twotone`):

1. C_N lowered from 6 to 5 pF with the stronger OTA and mixer of the compression attempts:
   3.14 dB at tt, 3.77 dB at ss_cold, 4.45 dB at ss_hot.
2. C_BB raised to 30 pF with the doubled OTA, which peaks the baseband slightly: 2.96 dB at tt,
   3.64 dB at ss_cold, 4.50 dB at ss_hot.
3. R_F lowered to 640 ohm with C_F at 4.9 pF and the output stage corrected: 2.65 dB at tt and
   3.16 dB at ss_cold, with the gain at ss_cold down to 25.97 dB, below its 26 dB row.

The slow corners stay over 3 dB in every attempt. Each of them moved the baseband, while the
largest single part is the droop at `rfin`, which is tied to the blocker row through C_N.
