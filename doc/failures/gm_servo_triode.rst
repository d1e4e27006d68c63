gm servo settling in triode
===========================

The first gm servo used replicas of the LNTA nMOS with pMOS loads twice their width, a 100 mV
gate step and a target of about 0.42 mS/um. At tt it settled with the replica gate at 0.85 V and
its drain at 0.37 V, so the replica sat in triode. The loop has a second solution there, because
with a diode load the replica's gm falls again once more gate drive pulls its drain down, and the
servo kept raising the gate to find gm that the device could no longer give. The preselect bias
derived from it gave a test-mode conductance of 16 mS at tt instead of about 40 mS.

The replica loads now follow the LNTA's own pMOS to nMOS ratio (20 um against 7.5 um), the step
is about 40 mV (50 uA through 800 ohm) and k is 1. At the gm that the LNTA needs the replica
drain stays at the LNTA output's own DC level. LNTA gm is 94 to 108 mS over the four sign-off
corners in `lnta_ac` in the clean-clone run of 519ca37.
