Test-mode conductance over mismatch
===================================

`testmode_mismatch` was met in the first cut (2.2% worst of eight samples) and lost in the
redesigned receiver of 519ca37: four of the eight fixed-seed samples at tt missed 15%, the
worst by 48.3%, while every corner was within 6.7%. The normal-mode conductance at LO+300 MHz
stayed between 36 and 42 mS and the test-mode conductance from the `.ac` operating point fell
as low as 18.7 mS.

Cause
-----

Not the servo's second solution that the last note suspected. The same operating-point sweep
that found the gm servo's spread (see the note on the gm servo against mismatch) printed the
preselect bias `ib_pre` from 0.41 to 0.59 V over the samples, and with it the preselect's
self-biased input, `rfin`, from 0.64 to 0.80 V. In test mode the hold devices short `rfin` to
`op` with their gates at `vhold`, 1.4 V; with the source at 0.8 V and the body at ground their
overdrive is nearly gone, so the short opens and the test-mode conductance falls (18.9 mS at
0.80 V, 38 mS at 0.66 V in that sweep). The normal mode has no such device in its path.

Fix
---

The servo itself, which now holds `rfin` within 0.638 to 0.686 V over seeds 1 to 16 in the same
sweep. The hold devices are unchanged. The figures of record are those of the run named in the
README.
