Blocker path, commit 02b21b6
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
     - 3.232
     - 0.19
     - -0.15
   * - preselect output op
     - 123.2
     - 6.776
     - 6.62
     - -0.37
   * - LNTA output rfx
     - 205.6
     - 5.694
     - 5.11
     - +0.26
   * - baseband node bb_ip
     - 91.3
     - 1.655
     - -5.62
     - +2.59
   * - baseband node bb_in
     - 91.6
     - 1.658
     - -5.61
     - +3.12
   * - baseband node bb_qp
     - 91.8
     - 1.660
     - -5.60
     - +2.95
   * - baseband node bb_qn
     - 91.9
     - 1.659
     - -5.60
     - +2.81
   * - TIA output out_ip
     - 310.7
     - 48.220
     - 23.66
     - -0.75
   * - TIA output out_in
     - 310.7
     - 48.220
     - 23.66
     - -0.75
   * - TIA output out_qp
     - 311.5
     - 48.310
     - 23.68
     - -0.76
   * - TIA output out_qn
     - 311.5
     - 48.311
     - 23.68
     - -0.76
   * - I output, differential
     - 621.4
     - 96.440
     - 29.69
     - -0.75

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
     - 87.3
     - 3.034
     - -0.36
     - -0.08
   * - preselect output op
     - 118.3
     - 6.445
     - 6.18
     - -0.46
   * - LNTA output rfx
     - 291.0
     - 8.818
     - 8.91
     - +0.77
   * - baseband node bb_ip
     - 53.4
     - 1.655
     - -5.62
     - -2.96
   * - baseband node bb_in
     - 53.5
     - 1.659
     - -5.60
     - -2.46
   * - baseband node bb_qp
     - 55.5
     - 1.714
     - -5.32
     - -4.03
   * - baseband node bb_qn
     - 55.5
     - 1.713
     - -5.33
     - -1.46
   * - TIA output out_ip
     - 144.3
     - 35.037
     - 20.89
     - -4.61
   * - TIA output out_in
     - 144.3
     - 35.037
     - 20.89
     - -4.59
   * - TIA output out_qp
     - 148.6
     - 36.231
     - 21.18
     - -4.67
   * - TIA output out_qn
     - 148.5
     - 36.231
     - 21.18
     - -4.69
   * - I output, differential
     - 288.5
     - 70.073
     - 26.91
     - -4.60
