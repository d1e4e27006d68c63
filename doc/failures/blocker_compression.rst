Compression under the -8 dBm blocker
====================================

The first cut compresses by 3.5 dB at tt under the -8 dBm blocker at LO+80 MHz (4.3 dB at -5 dBm), against 1 dB. A run of `rx_blocker` with inner nodes saved showed where the gain goes:

- The wanted tone at `rfin` falls from 2.52 mV to 1.83 mV (2.8 dB) when the blocker is on.
- From `rfin` to the outputs the gain falls by only 0.75 dB, although each TIA output swings 0.3 V peak at the 80 MHz baseband blocker.
- The blocker is 70 mV peak at `rfin` against the plan's 60 mV, and the preselect's output node swings 0.3 V peak.

The cause is the first-order notch. At 80 MHz the translated C_N still leaves about 160 ohm of Z_N, so G_M,P Z_N is near 9 and G_M,P's output swings about four times `rfin`. That drives the inverter out of saturation and changes its loading of `rfin` near the LO. A larger C_N would lower that swing but adds droop at 30 MHz and susceptance at +12.5 MHz, and both rows are already at their limits. This stays open in `signoff/pending`. The next attempts are a lower output resistance at G_M,P's output for the blocker band, more G_M,P current for swing, and a C_N chosen together with the flatness and S11 rows.
