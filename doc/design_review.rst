Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each worked concrete cases by hand at the worst corner. The faults they
could show are listed below with the fix taken into the plan and the bench or test that covers
each one. A second reading of the plan and the specification added cases S1 to S3. No limit of
the specification was eased for any of them.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The test-mode hold device gated at VDD has 0.54 V of V_GS at ss_cold against about
       0.65 V of threshold, so its conductance is 90% low in the `.ac` operating point.
     - blocks testmode
     - A `vhold` pin (about 1.4 V, test only) supplies the gate driver of the hold device and of
       the short across the path 0 R-C node.
     - `pre_test` at every corner, `vhold` driven through 50 ohm
   * - DR2
     - A self-biased G_M,P moves 5 to 15 times in current over corners. Sized for tt the blocker
       at rfin reaches about 110 mV at ss_cold; sized for ss_cold its capacitance breaks S11.
     - blocks compression or s11
     - The pMOS of G_M,P is a mirror of `ib_pre` from the constant-gm bias. The nMOS gate is
       DC-coupled to rfin, the pMOS gate AC-coupled with an 80 kHz corner.
     - `rx_blocker` and `pre_test` at ss_cold and ff_cold
   * - DR3
     - One baseband pole cannot give both 0.3 V of blocker at the TIA outputs and less than
       0.8 dB of droop at 30 MHz.
     - blocks compression and flatness
     - Second-order baseband from C_BB against the TIA's inductive input, f0 near 45 MHz and
       Q 0.7 to 0.8.
     - `rx_blocker`, `rx_twotone`, and f0 and Q printed by `tia_loop`
   * - DR4
     - The match current returns through the feedback resistor, so the mixer gets
       (gm - 20 mS) v_in. At 80 mS of device gm the gain is about 25.2 dB.
     - blocks gain, nf
     - LNTA device gm of 100 mS at tt and 90 mS or more everywhere, from the constant-gm bias.
     - `rx_twotone`, `rx_noise`, and the project row `lnta_gm` on `lnta_ac`
   * - DR5
     - The S11 budget left out device capacitance and the Miller multiplication of G_M,P's C_gd.
     - blocks s11
     - A total rfin susceptance budget of 13 mS at LO plus or minus 15 MHz.
     - `rx_multitone`, and the LNTA input capacitance printed by `lnta_ac`
   * - DR6
     - A single `.noise` run cannot give the NF of a commutated receiver: with all switches on
       the differential gain is zero, with one on it is 2.2 times too high.
     - blocks nf
     - Two runs, RF at LO+10 MHz and baseband at 10 MHz, combined as F = (pi^2/8) F_RF + F_BB.
       In the RF run the notch paths and the mixer input are shown by their translated
       impedance from a 140 ns transient of the RF cells with the LO running, and F_BB is
       referred through m i_rf Z_T with m and i_rf from that transient.
     - `rx_noise`, and the known-answer resistor deck in `tests/test_noise_deck.py`
   * - DR7
     - Notch switch gates biased at the channel's own DC get about 0.65 V of drive at ss_cold.
     - blocks compression at ss_cold
     - Gate bias `vzg` about 0.34 V above the channel from a replica in `bias`, no gate above
       1.65 V at ff_cold.
     - `rx_blocker` at ss_cold, `vg_peak_v` printed by `pre_test`
   * - DR8
     - The test-mode budget line contradicted the S11 line.
     - blocks testmode or s11
     - Budget the measured error, about r^2 with r = X_N(300 MHz) G_M,P / (1 + G_M,P r_o,P) at
       0.3 or less, G_M,P 50 to 65 mS.
     - `pre_test` at every corner and over eight mismatch samples
   * - DR9
     - Switches with their channel at mid-rail are off at ss_cold: the LNTA feedback opens and
       `atest` carries nothing.
     - blocks s11 at ss_cold, breaks atest
     - The LNTA feedback branch is AC-coupled with its switch channel at vss. The `atest`
       switches are gated from `vhold`.
     - `rx_multitone` at ss_cold, the project rows `atest_route` and `atest_open`
   * - DR10
     - A 20 ns rule applied to R_N C_N puts the notch pole at 37 MHz and costs 2.5 dB of gain.
     - degrades gain and NF
     - 20 ns only for nodes with a DC step, R_N C_N at 80 ns for the notch, settling shown by two
       windows that agree within 0.1 dB.
     - `settle_db` printed by `rx_twotone` and `rx_blocker`
   * - DR11
     - The gain reference was undefined; against the EMF the same circuit reads 6 dB lower.
     - blocks gain
     - Gain is the differential output amplitude over half the source EMF.
     - known-answer tests of `dabris.measure.gain_db`
   * - DR12
     - A whole run at four corners with samples and faults was estimated at 175 to 195
       core-minutes against 150.
     - degrades margin, risks CI
     - `pre_test` on the rfin-side cells only, saved nodes limited to what each bench reads.
     - CPU times recorded in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_cold during power-up both TIA outputs can reach VDD, the inputs sit near 0.84 V and
       the pMOS pair is off. If `cmc` only controls the first-stage nMOS loads, nothing leaves
       that state, while `bias_start` looks only at the reference current.
     - blocks every row after power-up
     - `cmc` drives the second-stage pMOS sources, so with the outputs high the CMFB shuts them
       off and the input sinks pull the outputs down through R_F until the pair conducts.
     - `tia_start` (bias and both TIAs from a supply ramp) and the project row `tia_startup`
   * - S2
     - Gain, compression and the model's agreement could pass on the schematic preselect while
       the extracted core is required.
     - blocks gain and compression after layout
     - `rx_twotone`, `rx_blocker` and the model comparison take the preselect netlist extracted
       in the same run, and fail when it is missing.
     - `signoff/dabris.toml` gives the preselect its layout with `parasitics = "c"`, so every
       receiver bench takes the netlist extracted from the GDS of the same run (Magic's, with
       its parallel fingers merged by `dabris/reduce.py`). signoff checks that netlist
       against the GDS before each run, and a run without the GDS gives no figure. The model
       bench takes the same cells through signoff's netlist and compares the model with the
       `rx_twotone` deck run on them (`model_gain`).
   * - S3
     - The NF estimate took the source's noise at the corner's temperature, 0.65 dB low at 85 C.
     - blocks nf at ss_hot
     - Source at 290 K, and the OTA's first stage three times wider.
     - `rx_noise` at every corner and the 85 C crossings

Review of the revised plan
--------------------------

After the first cut the plan was revised (the blocker path, the bias that sets gm, the per-node
blocker budget, the drawn core and the CI budget) and read again by a reviewer who had no part in
it, with the first cut's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - A CI budget of 160 CPU-minutes is below what the locked rows need: about 7,400 ns of
       whole-receiver transients at 2.2 CPU-minutes per 100 ns, about 220 CPU-minutes with the
       block benches.
     - risks CI
     - A budget of 240 CPU-minutes on the 8-core machine, reached by trapezoidal integration,
       transients as short as each row allows (`rx_twotone` 200 ns, `rx_blocker` 350 ns), a clock
       source without breakpoints, a tolerance of 5e-3 and the KLU solver.
     - the clean-clone `.ci/run` of d507064 (184 CPU-minutes), with the README's per-bench table
   * - DR14
     - gm pinned to 1/R of rppd cannot hold 90 mS by itself, and a beta multiplier at
       L = 0.13 um adds its own supply dependence, which reproduces the first cut's 76 mS at the
       ss corners.
     - blocks nf at ss_cold, degrades gain margin
     - A servo in `bias` holds replicas of the LNTA nMOS, at its own length, density and output
       DC, at gm = 2 / r_0 with r_0 an rppd resistor. Each replica and mirror is four separate
       unit devices, because the kit draws one channel-length error per device. The same servo
       sets the preselect's pMOS bias.
     - the project rows `lnta_gm` and `lnta_gm_mismatch` on `lnta_ac`, and `rx_twotone` and
       `rx_noise` at ss_cold and ss_hot, in the run named in the README
   * - DR15
     - R_F (C_F + C_BB) moves -20% to +22% over corners, so the TIA outputs carry 0.35 to
       0.41 V of the 80 MHz blocker at ff_cold and the baseband nodes eat the mixer switches'
       overdrive at ss_cold.
     - degrades compression margin at ff_cold and ss_cold
     - The baseband is budgeted per corner, and the blocker path is tabulated stage by stage at
       tt and ss_cold (see the blocker path document).
     - `rx_blocker` at ff_cold and ss_cold, and the `blocker_nodes` table in the blocker path
       document
