gm servo against mismatch
=========================

Over the four fixed-seed mismatch samples of `rx_blocker` at tt, in the clean-clone run of
519ca37, the gain spread from 27.0 to 32.1 dB and the compression from 0.52 to 1.89 dB, and the
test-mode conductance missed by up to 48% (see the note on the test-mode regression).

Cause
-----

An operating-point sweep of the bias cell, the LNTA and the preselect alone (development deck,
not kept) at tt over seeds 1 to 8 of the kit's mismatch libraries put the servo's output
between 0.65 and 0.86 V and the LNTA gm between 87 and 165 mS, against 0.68 V and 101 mS with
no mismatch. With the gate held at 0.68 V the LNTA's own gm moved only from 99.7 to 102.4 mS, so
the servo made the whole spread. Two things add up:

- The servo balances I_B - I_A = 2 I_0, and the slope of that difference against the gate is
  the replica's d(gm)/dV_G times the 40 mV step, a small number. An error current of a few
  percent of the replica current therefore moves the gate by 0.1 V or more.
- The kit's mismatch model draws one channel-length error (2 nm sigma) per device, whatever its
  width or multiplier, beside the threshold error that falls with area. At L = 0.13 um that is a
  current error of a few percent in every replica and every mirror device, and a wider device or
  a larger m does not reduce it. Turning the mismatch off in groups (the instance flag `mm_ok`)
  showed the mirrors and the replica pair about equal in their share.

Fix
---

Each servo device is now four separate units (an xschem instance array), so four independent
length errors average. The step is 93 mV at tt instead of 40 mV (I_0 and I_k twelve units of the
reference mirror each, r_0 150 ohm of 2 um wide rppd), which doubles the loop's slope. Replica b
carries twice the LNTA's pMOS ratio as its load (m = 2 units), so its drain stays near the LNTA's
output DC with its higher gate, and the mirror that takes I_B out of the gate node is 2:1 to
match. The same sweep over seeds 1 to 16 gave a gate of 0.655 to 0.709 V and an LNTA gm of 89 to
114 mS, and the corners hold 99 to 104 mS.

Cost: the servo draws about 8 mW more (power at tt about 44 mW against 56) and adds 24 MOS
devices to every receiver run. Eight units per device held the gm within 97 to 109 mS but added
64 devices and 17 mW, so the power row would have had 2 mW of margin. Six units gave 89 to 119 mS
over the same seeds, no better than four within what sixteen samples can tell. A 5% higher
target (r_0 of 0.85 um) kept every sample above 90 mS but raised the compression at tt from 0.76
to 0.84 dB, so the target stayed at 101.7 mS. It was raised to that r_0 later, once the drawn
core's wiring had pushed the NF at ss_cold over its limit (see "NF at ss_cold with the extracted
core").

The project row `lnta_gm_mismatch` (LNTA gm over eight samples, 85 to 125 mS) now guards the
servo in CI; the figures of record are those of the run named in the README.
