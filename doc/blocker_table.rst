Blocker path, commit 4869eec
============================

Written by `python3 -m dabris.blocker_table` from the `blocker_nodes` bench. The wanted tone is -40 dBm at LO+10 MHz and the blocker -8 dBm at LO+80 MHz, switched on at 200 ns. Levels are peak amplitudes at the tone's own frequency, at RF for rfin, op and rfx and at baseband for the rest.

tt
--

.. list-table::
   :header-rows: 1

   * - Stage
     - Blocker, peak (mV)
     - Wanted tone alone (mV)
     - Wanted tone from half the EMF (dB)
     - Wanted tone with the blocker on (dB change)
   * - rfin
     - 80.3
     - 3.231
     - 0.19
     - -0.14
   * - preselect output op
     - 123.6
     - 6.815
     - 6.67
     - -0.35
   * - LNTA output rfx
     - 206.7
     - 5.730
     - 5.16
     - +0.27
   * - baseband node bb_ip
     - 91.9
     - 1.669
     - -5.55
     - +2.68
   * - baseband node bb_in
     - 92.2
     - 1.671
     - -5.54
     - +3.12
   * - baseband node bb_qp
     - 92.2
     - 1.670
     - -5.55
     - +2.94
   * - baseband node bb_qn
     - 92.3
     - 1.669
     - -5.55
     - +2.91
   * - TIA output out_ip
     - 312.0
     - 48.605
     - 23.73
     - -0.76
   * - TIA output out_in
     - 312.0
     - 48.605
     - 23.73
     - -0.76
   * - TIA output out_qp
     - 312.4
     - 48.601
     - 23.73
     - -0.75
   * - TIA output out_qn
     - 312.5
     - 48.601
     - 23.73
     - -0.75
   * - I output, differential
     - 623.9
     - 97.209
     - 29.75
     - -0.76

ss_cold
-------

.. list-table::
   :header-rows: 1

   * - Stage
     - Blocker, peak (mV)
     - Wanted tone alone (mV)
     - Wanted tone from half the EMF (dB)
     - Wanted tone with the blocker on (dB change)
   * - rfin
     - 87.7
     - 2.995
     - -0.47
     - +0.03
   * - preselect output op
     - 125.2
     - 6.394
     - 6.12
     - -0.42
   * - LNTA output rfx
     - 297.9
     - 9.181
     - 9.26
     - +0.48
   * - baseband node bb_ip
     - 54.0
     - 1.747
     - -5.15
     - -3.62
   * - baseband node bb_in
     - 54.0
     - 1.751
     - -5.13
     - -2.84
   * - baseband node bb_qp
     - 56.0
     - 1.809
     - -4.85
     - -4.68
   * - baseband node bb_qn
     - 56.0
     - 1.809
     - -4.85
     - -1.92
   * - TIA output out_ip
     - 145.5
     - 36.988
     - 21.36
     - -5.19
   * - TIA output out_in
     - 145.5
     - 36.988
     - 21.36
     - -5.17
   * - TIA output out_qp
     - 149.7
     - 38.258
     - 21.65
     - -5.24
   * - TIA output out_qn
     - 149.7
     - 38.258
     - 21.65
     - -5.26
   * - I output, differential
     - 291.0
     - 73.975
     - 27.38
     - -5.18
