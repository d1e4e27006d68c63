Low first-stage gain of the TIA OTA
===================================

The open differential loop gain was only 37 dB. The pMOS input pair at L = 0.13 um has an Early voltage near 1 V, and together with the 20 kohm common-mode resistors the first stage gave a gain of 8.

The pair now uses L = 0.3 um at 160 um width, which also lowers its VSG for the 0.3 V inputs, and the common-mode resistors are 41 kohm. The loop gain at 10 kHz is about 42 dB at tt.
