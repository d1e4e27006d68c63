Compression at the slow and fast corners
========================================

After the preselect was made linear, the receiver compresses by 0.75 dB at tt but by 4.6 dB at
ss_cold under the -8 dBm blocker. The stage table of the blocker path shows why. The LNTA output
`rfx` carries 0.29 V of blocker at ss_cold. The mixer switches are driven to VDD (1.08 V there)
with their channel at the 0.3 V baseband level, so at the blocker's peaks their gate drive falls
below threshold, and the wanted tone at the baseband nodes drops by about 3 dB. The TIAs add
another 1.5 dB, because the OTA, biased from the constant-gm reference, runs at 43% less current
at ss_cold than at tt.

Attempts, each a `blocker_nodes` run at ss_cold on the redesigned receiver (figures are the
compression of the differential I output):

1. Mixer switches 1.5 times wider and the RF coupling capacitor doubled, to lower `rfx`:
   4.16 dB (`rfx` 0.27 V).
2. The baseband level lowered from 0.3 V to 0.24 V by stronger input sinks in the TIA, to give
   the switches 60 mV more drive: 3.38 dB alone, 3.13 dB together with attempt 1. The baseband
   nodes then lost only 0.2 dB, and the rest was in the TIAs.
3. OTA bias 1.5 and 2 times higher on top of attempts 1 and 2: 2.22 dB and 1.47 dB at ss_cold.
   The stronger OTA lowers the TIA's input impedance, so more of the 80 MHz blocker current
   leaves C_BB for the TIA. At tt the output then swung 0.42 V single-ended and the receiver
   compressed by 2.35 dB, and at ff_cold by 2.82 dB, against 0.75 dB before.
4. C_BB raised from 20 to 30 pF with the doubled OTA, to keep the blocker current in C_BB:
   1.37 dB at ss_cold and 1.70 dB at tt. The output common mode of that OTA sat 0.1 V below
   vcm, failing the TIA start-up row, and once its second-stage pMOS was doubled to correct it
   (with R_F lowered to 640 ohm to cut the output swing) the baseband level rose back to 0.31 V
   at ss_cold and the compression there was 3.45 dB, with the gain at 25.97 dB.

None of these met 1 dB at every corner at once, and each cost gain at one corner or power. The
design stays at the circuit that meets 1 dB at tt with the gain met everywhere. What the
remaining miss needs is a baseband level that stays low at ss_cold (the input sinks' current
follows the constant-gm reference, which falls there) together with an OTA that is linear for the
80 MHz current without taking more of it from C_BB.

The four-unit gm servo holds the LNTA's gm at 104 mS at ss_cold instead of 94 mS. The gain there
rose by about 0.5 dB, and so did the blocker at `rfx` (0.30 V): the `blocker_nodes` run on commit
4869eec gives 5.2 dB of compression at ss_cold. The figures of record are those of the run named
in the README.
