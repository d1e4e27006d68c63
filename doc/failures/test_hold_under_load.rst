Test-mode hold path against the new preselect load
==================================================

With the diode-connected third-size copy of G_M,P at `op`, the preselect's output resistance fell
to about 40 ohm. The two hold devices of the first cut (80 um each, about 30 ohm together at
1.4 V of gate drive) were then no longer a short between `rfin` and `op`, and the test-mode
conductance came out at 30.6 mS against 40.7 mS in normal mode at LO+300 MHz, a 25% error at tt.

In both modes the input sees (1 + A) / (R + r_o'), where R is the hold path in test mode and the
switch and translated Z_N in normal mode, so the two match when the hold path has the normal
path's resistance. Widened to 140 um each, the hold devices gave 0.6% at tt but 16.0% at ss_hot,
where the normal path's switches are weakest. At 120 um each `pre_test` gives 6.7% at tt, 6.3% at
ss_hot, 1.9% at ss_cold and 2.1% at ff_cold.
