Loop bench lost its vectors between analyses
============================================

The first signoff run of tia_loop stopped with "RHS invalid" errors. Each ac analysis opens a plot of its own, and a vector made with let lives only in the plot that was current, so the sign and phase vectors of the probe had vanished by the second analysis.

Values that must survive an analysis are now control variables (set, with $& to copy a vector), and the voltage-injection result is read back through the name of its plot.
