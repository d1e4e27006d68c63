Blocker path of the first cut, circuit of commit 798bb6d
========================================================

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
     - 72.3
     - 2.620
     - -1.63
     - -2.91
   * - preselect output op
     - 302.3
     - 23.229
     - 17.32
     - -11.36
   * - LNTA output rfx
     - 178.1
     - 4.508
     - 3.08
     - -2.59
   * - baseband node bb_ip
     - 77.4
     - 1.276
     - -7.88
     - -1.45
   * - baseband node bb_in
     - 77.9
     - 1.279
     - -7.86
     - -0.85
   * - baseband node bb_qp
     - 78.2
     - 1.281
     - -7.85
     - -0.91
   * - baseband node bb_qn
     - 78.2
     - 1.280
     - -7.86
     - -1.36
   * - TIA output out_ip
     - 278.3
     - 37.196
     - 21.41
     - -3.69
   * - TIA output out_in
     - 278.3
     - 37.196
     - 21.41
     - -3.69
   * - TIA output out_qp
     - 279.6
     - 37.277
     - 21.43
     - -3.69
   * - TIA output out_qn
     - 279.8
     - 37.278
     - 21.43
     - -3.69
   * - I output, differential
     - 556.6
     - 74.391
     - 27.43
     - -3.69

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
     - 81.9
     - 2.657
     - -1.51
     - -1.25
   * - preselect output op
     - 297.6
     - 20.697
     - 16.32
     - -6.36
   * - LNTA output rfx
     - 246.6
     - 6.959
     - 6.85
     - +0.36
   * - baseband node bb_ip
     - 47.4
     - 1.228
     - -8.22
     - -3.97
   * - baseband node bb_in
     - 47.9
     - 1.230
     - -8.20
     - -2.52
   * - baseband node bb_qp
     - 49.6
     - 1.269
     - -7.93
     - -4.26
   * - baseband node bb_qn
     - 49.6
     - 1.269
     - -7.93
     - -2.33
   * - TIA output out_ip
     - 131.4
     - 25.985
     - 18.29
     - -4.79
   * - TIA output out_in
     - 131.4
     - 25.985
     - 18.29
     - -4.77
   * - TIA output out_qp
     - 135.9
     - 26.842
     - 18.58
     - -4.84
   * - TIA output out_qn
     - 135.9
     - 26.842
     - 18.58
     - -4.86
   * - I output, differential
     - 262.8
     - 51.970
     - 24.31
     - -4.78
