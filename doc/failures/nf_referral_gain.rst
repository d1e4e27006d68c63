NF estimate referred through its own gain
=========================================

`rx_noise` refers the baseband noise to the source through 0.45 i_rf |Z_T|, a small-signal
gain with one mixer path held on. On the first cut that gain read 29.3 dB at tt and 28.3 dB at
ss_cold while the transient conversion gain was 27.4 and 24.3 dB, so the baseband part of the
estimate was too small.

The mixer factor is now (2/pi) sin(pi D), with the duty D measured by the bench on its own
divider and drivers loaded by the mixer and the notch paths (0.234 at tt, 0.208 at ss_cold, where
the factor falls 1.3 dB below 0.45). In the clean-clone run of the redesigned receiver the
referral gain reads 30.90 dB at tt against 29.69 dB from `rx_twotone`, a gap of 1.2 dB, and the
gap is 1.9 dB at ss_hot, 3.2 dB at ss_cold and 0.8 dB at ff_cold, against the 0.5 dB asked for. The notch paths are still held open in the RF run rather than shown
by their translated impedance. Both stand in `signoff/pending`.
