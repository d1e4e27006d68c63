gm servo against mismatch
=========================

Over the four fixed-seed mismatch samples of `rx_blocker` at tt the gain spread from 27.0 to
32.1 dB and the compression from 0.52 to 1.89 dB, so two samples miss 1 dB. The
servo compares two replicas of the LNTA nMOS, 7.5 um by 0.13 um each, whose
gates differ by about 40 mV, and a few mV of threshold mismatch between them is a large part of
that step, so the gm it holds, and with it the LNTA gm and the preselect bias, is expected to move
by ten percent or more from sample to sample. The LNTA gm of the samples was not printed, so this
is the reading of the gain spread, not a measured gm spread.

The fix is a replica pair with a larger area and a larger step, both scaled so that the LNTA's
current density stays where the corners put it. It was found after the corner work and is not
yet made; `compression_mismatch` stands in `signoff/pending`.
