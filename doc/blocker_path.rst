Blocker path
============

A -8 dBm blocker at LO+80 MHz reaches the receiver through the same 50 ohm source as the
-40 dBm wanted tone at LO+10 MHz. The preselect sinks most of the blocker's current at `rfin`,
and what is left passes through the LNTA, the mixer and the TIAs. Compression is held in two
places: the preselect must stay linear while it sinks the blocker, and the LNTA, mixer and TIAs
must carry what remains with little loss of the wanted tone.

Budget
------

.. list-table::
   :header-rows: 1

   * - Node
     - Blocker, peak
   * - `rfin`
     - 75 mV
   * - preselect output `op`
     - 0.15 V
   * - LNTA output `rfx`
     - 0.15 V
   * - baseband nodes, at ss_cold where the mixer switches have least overdrive
     - 0.07 V
   * - TIA outputs, single-ended
     - 0.3 V at tt, 0.4 V at ff_cold

Measured
--------

Each table below comes from the `blocker_nodes` bench (`make blocker-table`), a copy of
`rx_blocker` that saves the nodes of the blocker path. The first cut is kept for comparison.

In the first cut the preselect itself compressed. Its output `op` swung 0.3 V, which pulled
the off notch switches on and changed its loading near the LO, so the wanted tone at `rfin` fell
by 2.9 dB at tt once the blocker was on. With the third-size diode load at `op` (voltage gain near
2) and C_N of 6 pF, `op` carries about 0.12 V and the wanted tone at `rfin` moves by 0.2 dB or
less at tt and ss_cold. At tt the receiver now compresses by 0.76 dB.

At ss_cold the loss has moved downstream. The LNTA output carries 0.30 V of blocker against a
budget of 0.15 V, and the mixer switches, whose channel sits at the 0.3 V baseband level, lose
their overdrive at the blocker's peaks, so the wanted tone at the baseband nodes falls by 1.9 to
4.7 dB and the output by 5.2 dB. The gm servo holds the LNTA's gm at 104 mS there (94 mS before
its four-unit replicas), which raised the gain at ss_cold and the blocker at `rfx` with it. The attempts to close this are recorded in
`doc/failures/compression_slow_cold.rst`.

.. include:: blocker_table.rst

.. include:: blocker_table_first_cut.rst
