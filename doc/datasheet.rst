DABRIS receiver input
=====================

DABRIS is the current-mode input of the sub-GHz channel of a small-cell base-station receiver, on
IHP SG13G2 with sg13_lv devices, rppd resistors and cap_cmim capacitors. An inverter LNTA turns
the voltage at ``rfin`` into a current, a four-phase passive mixer commutates it into two TIAs,
and the TIAs deliver differential I and Q baseband voltages. A parallel preselect filter sits
beside the LNTA: an inverter transconductor G_M,P with a four-path notch impedance Z_N in its
feedback. Near the LO the preselect barely loads ``rfin``. Far from it, the preselect's input
falls toward 1/G_M,P and sinks a blocker's current before the LNTA sees it (A Highly Linear
Receiver Using Parallel Preselect Filter for 5G Microcell Base Station Applications, Section II-A).
A divide-by-two makes the four 25% LO phases from a clock at twice the LO, and a serial
controller sets the mode.

The figures below are from the run named in each table. A figure from the model says so. Every
transistor figure is taken with the preselect core extracted from its layout, unless a column
says schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - rfin
     - in
     - RF input from a 50 ohm source, AC-coupled off chip through 100 pF. A 4.7 pF capacitor takes the gain below the specification at ss_cold
   * - clk
     - in
     - CMOS clock at 2 f_LO, 1.0 to 2.0 GHz, 50% duty. The divider uses both edges, and a 45% duty takes the I gain below the specification at ss_cold
   * - out_ip, out_in, out_qp, out_qn
     - out
     - Baseband outputs, common mode at vcm, each specified with a 1 pF load
   * - atest
     - analog
     - One baseband output in test mode, open otherwise
   * - vhold
     - in
     - 1.40 V from the tester in test mode, held at vss in linear mode. The test-mode conductance follows ``vhold``, and 0.1 V either side fails the test-mode row
   * - rst_n, sclk, sdi, sload
     - in
     - Controller, 1.2 V CMOS
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operation
---------

In linear mode the LO runs, the LNTA and the preselect are on, and the receiver converts the
band around the LO to I and Q. The conversion gain is the differential output amplitude at the
baseband tone over half the source EMF, so that it is referred to the voltage a matched input
would see.

In test mode the LNTA is off, the LO is stopped, path 0 of Z_N is held on with its R-C node
shorted, and one baseband output is routed to ``atest``. The preselect's input conductance at
1 MHz then stands for its normal-mode conductance far from the LO, so it can be measured by a
tester without an RF source.

The controller is reset by ``rst_n`` low, which selects linear mode. Its outputs are 0 in linear
mode with the divider held in reset, so the receiver works from its operating point before the
first word is loaded.

Mode register
-------------

Eight bits are shifted in MSB first on rising ``sclk``. A rising ``sload`` applies the word only
after exactly eight ``sclk`` edges since the previous ``sload``. A load after more or fewer edges,
or after none, keeps the mode. ``sclk`` must be quiet while ``sload`` rises and ``sload`` low while
``sclk`` runs, with one ``sclk`` period between the last edge and the load.

.. list-table::
   :header-rows: 1

   * - Bit
     - Name
     - Reset
     - Function
   * - 0
     - lnta_en
     - 1
     - LNTA on
   * - 1
     - pre_en
     - 1
     - Preselect G_M,P on
   * - 2
     - test
     - 0
     - Test mode: LNTA off and LO stopped whatever bits 0 and 3 say, path 0 of Z_N held on, baseband to ``atest``
   * - 3
     - lo_en
     - 1
     - LO drivers running
   * - 5:4
     - atest_sel
     - 00
     - Output routed to ``atest``: I+, I-, Q+, Q-
   * - 7:6
     - spare
     - 00
     - Ignored

Results
-------

.. include:: datasheet_results.rst

The model is held to the transistor gain at LO+10 MHz at every corner (``model_gain``). It takes
its parameters from the block benches of each corner in the same run, with the notch and the mixer
measured with the LO running. Its own gain at tt is the row ``model_gain_tt``. The model's
blocker sweep, intercept and compression at every corner are in the model records, with the
transistor points beside them.

With the preselect simulated from its schematic instead of its extracted layout, the gain reads
30.17 dB at tt and 27.61 dB at ss_cold, and the compression 0.749 and 5.31 dB, against 29.98,
27.41, 0.729 and 5.37 dB with the extracted core. The schematic figures come from
``make schematic-figures`` run on commit 43d0c43, whose circuits and layout are those of c3980de.

Plots
-----

The lines are the model with the block parameters of each corner, and the points are the
transistors, both from the clean-clone run of c3980de (``make records`` and ``make plots``).

.. figure:: plot_gain.png

   Conversion gain against the wanted tone's offset from the LO. The points are the gains at
   LO+10 and LO+30 MHz of ``rx_twotone``.

.. figure:: plot_s11.png

   S11 against the offset from the LO. The points are the six tones of ``rx_multitone``.

.. figure:: plot_compression.png

   Compression of the wanted tone at LO+10 MHz against the blocker's offset, at -8 and -5 dBm.
   The points are ``rx_blocker`` at LO+80 MHz.

.. figure:: preselect_layout.png

   The drawn preselect core, 378.2 by 170.5 um, from ``build/gds/preselect.gds``.

Area
----

The preselect core is drawn and measures 378.2 by 170.5 um (64,483 um2). The other cells are not
drawn yet. Their area is estimated by ``make area`` (``dabris/area.py``) from each device's
footprint with its spacing, summed from the cells' netlists and scaled by 2.42, the ratio of the
drawn core's area to its own device sum. Each figure below is from that command on the circuits of
commit 43d0c43.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
   * - preselect, drawn
     - 64,483
   * - mixer, with C_BB
     - 152,281 (estimate)
   * - lnta
     - 28,550 (estimate)
   * - tia_fb, both TIAs
     - 26,676 (estimate)
   * - ota, both TIAs
     - 47,331 (estimate)
   * - cmfb, both TIAs
     - 8,734 (estimate)
   * - bias
     - 5,690 (estimate)
   * - lo_drv, lo_div, TIA sinks, atest_mux, mode_buf
     - 4,519 (estimate)
   * - receiver
     - 338,264 (estimate)

The controller is not in these figures. The stock flow places it in a core of 100.3 by 102.1 um.

Limitations
-----------

Three binding rows are not met. The flatness exceeds 3 dB at tt and at the slow corners, and S11
is above -10 dB near +12.5 MHz at tt and at the slow corners. The compression under the -8 dBm
blocker exceeds 1 dB at ss_cold and ss_hot, where the slow transistors leave the mixer switches
short of overdrive. It also exceeds 1 dB at 85 C with typical and fast transistors. The test-mode
error exceeds 15% at 85 C and 1.08 V with fast transistors (crossed-corner table). Their figures
and the attempts so far are in ``signoff/pending`` and ``doc/failures/``. The stretch rows
for NF and for compression at -5 dBm are not met either.

The NF is an estimate from two ``.noise`` runs, with the switches as their on-resistance and the
four-path folding factor applied, because ngspice has no periodic noise analysis. It takes the
source at 290 K.

The model reproduces the gain at LO+10 MHz. It underestimates the droop to LO+30 MHz, the
reflection above the LO, the compression at the slow corners and the distortion of out-of-band
tones, whose intercept it puts 12 dB above the transistors' at tt (see the model records). Its
figures away from LO+10 MHz are a guide, not a specification.

The controller's timing assumes that the tester leaves one ``sclk`` period between the last
``sclk`` edge and ``sload``, and between ``sload`` and the next word.
