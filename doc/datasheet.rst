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
     - RF input from a 50 ohm source, AC-coupled off chip (100 pF or less)
   * - clk
     - in
     - CMOS clock at 2 f_LO, 1.0 to 2.0 GHz
   * - out_ip, out_in, out_qp, out_qn
     - out
     - Baseband outputs, common mode at vcm, each specified with a 1 pF load
   * - atest
     - analog
     - One baseband output in test mode, open otherwise
   * - vhold
     - in
     - About 1.4 V from the tester in test mode, held at vss in linear mode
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

RESULTS_TABLE

Plots
-----

PLOTS

Area
----

AREA

Limitations
-----------

LIMITATIONS
