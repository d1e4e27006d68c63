S11 at positive offsets
=======================

S11 of the redesigned receiver is -8.4 dB at tt and -7.5 dB at ss_hot, worst at LO+12.5 MHz,
against -10 dB, while the negative offsets reach -17 to -37 dB. The asymmetry points at a fixed
capacitive susceptance at `rfin` of about 10 mS (1.6 pF) on top of the preselect's own slope: it
adds to the notch's capacitive side above the LO and cancels its inductive side below. The
first cut had -10.09 dB at tt and -9.76 dB at ss_hot. Since then the LNTA's pMOS grew from 300 to
400 um to keep its output DC up at ss_cold, the test-mode hold device at `rfin` grew from 80 to
140 um, and the servo raised the LNTA's gm at the slow corners.

Attempts (`rx_multitone`):

1. The redesigned receiver as it stands: -8.42 dB at tt, -7.49 dB at ss_hot.
2. C_N from 6 to 5 pF, with the stronger OTA and mixer: -7.60 dB at tt, -7.15 dB at ss_hot.
3. Less capacitance at `rfin`: the LNTA pMOS back to 300 um and the hold device at `rfin` at
   80 um (its partner at 200 um): -7.84 dB at ss_hot, 0.35 dB better than attempt 1, and the
   test-mode error rose to 8.6% at tt.

The capacitance at `rfin` has to come down, or be tuned out, before this row can close.
