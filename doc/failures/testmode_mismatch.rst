Test-mode conductance over mismatch
===================================

`testmode_mismatch` was met in the first cut (2.2% worst of eight samples) and is lost in the
redesigned receiver: four of the eight fixed-seed samples at tt miss 15%, the worst by 48.3%.
Over those samples the normal-mode conductance at LO+300 MHz, taken from the transient, stays
between 36 and 42 mS, while the test-mode conductance, taken from the `.ac` operating point, falls
as low as 18.7 mS. The nominal design is 6.7% at tt and within 6.7% at every corner.

Only the test-mode operating point moves, and both modes take the preselect bias from the gm
servo. The likely cause, not yet shown by a run that prints the servo's operating point, is the
servo's second solution with its replica in triode (see the note on the servo settling in triode),
which a few mV of replica mismatch can let the operating-point solver find. The 26.7% at the ff,
85 C, 1.08 V crossing may have the same cause. The fix to try first is a servo with one operating
point: a replica pair of larger area and step, with a clamp or start-up that keeps the replica out
of triode. It was found by the last whole run and is not yet made.
