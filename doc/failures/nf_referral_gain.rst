NF estimate referred through its own gain
=========================================

`rx_noise` first held the notch paths open in its RF run and referred the baseband noise through
(2/pi) sin(pi D) i_rf |Z_T|, with i_rf from an .ac with one mixer path held on into 10 ohm and D
the LO duty of a short run of the divider and drivers. That gain read 1.2 dB above the
`rx_twotone` gain at tt, 1.9 dB at ss_hot, 3.2 dB at ss_cold and 0.8 dB at ff_cold. A probed
transient of the receiver without its controller shows where the small-signal chain and the
switching circuit part.

.. list-table::
   :header-rows: 1

   * - Quantity at LO+10 MHz, per volt of source EMF
     - .ac, tt
     - Transient, tt
     - .ac, ss_cold
     - Transient, ss_cold
   * - `rfin`
     - 0.614
     - 0.508
     - 0.608
     - 0.472
   * - RF current into the mixer (mA)
     - 52.8
     - 41.1
     - 49.6
     - 28.3
   * - Mixer factor
     - 0.427 from D
     - 0.494
     - 0.393 from D
     - 0.498
   * - Mixer input impedance (ohm)
     - 10 plus the held-on path
     - 17.2 - j14.7
     - 10 plus the held-on path
     - 48.6 - j18.3

The notch paths load `rfin` at the offset, the mixer's translated input impedance at the slow
corners keeps more of the LNTA current in its own output resistance, and the measured mixer
factor is above even the ideal 0.450. The charge that arrives while no switch conducts stays on
the switch node and goes to the next phase, and the currents at the LO harmonics on `rfx` are
converted as well.

Attempts at the notch in the RF run:

1. One element from `rfin` to the preselect's `op` with the textbook four-path impedance
   R_sw + (2/pi^2) Z_bb(10 MHz), Z_bb = R_N || C_N: `rfin` at 0.563 (tt) and 0.553 (ss_cold),
   too little loading.
2. The same with the harmonic shunt 8 (R_s + R_sw) / (pi^2 - 8) in parallel: 0.42, too much.
3. A fitted 0.5 pF matched tt but not ss_cold, and a fitted value carries no physics.

The bench now runs 140 ns of the RF cells, the LO and the mixer with the tone at LO+10 MHz, the
TIA inputs shown by their own 10 MHz impedance from the TIA's .ac. The notch stand-in from `rfin`
to `op` carries the current that the preselect draws in the transient beyond what its open-path
y-parameters give, and the mixer stand-in is the mixer's transient input admittance less the
stopped mixer's. The .ac with both stand-ins gives the transient RF current back within 0.02 dB,
which the post script checks. The referral gain is 2 m i_rf |Z_T| with i_rf and m from the
transient and Z_T the TIA's transimpedance from its own input current.

Two traps were found on the way. A second preselect held in test mode on the same `vzg` pulls the
notch gate bias from 0.94 V to 0.39 V, so the switching preselect's paths barely conduct (`rfin`
0.587 at tt). The TIA stand-ins must return to the TIA input's own bias, 0.324 V at ss_cold, and
not to `vcm_bb` at 0.271 V, because the extra switch overdrive raises the RF current by 1.1 dB at
ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - `gain_est_db`
     - `rx_twotone` gain_db
     - NF estimate (dB)
     - First estimate (dB)
   * - tt
     - 30.04
     - 30.01
     - 5.49
     - 4.64
   * - ss_hot
     - 29.01
     - 28.97
     - 5.89
     - 4.95
   * - ss_cold
     - 27.53
     - 27.47
     - 6.36
     - 4.89
   * - ff_cold
     - 29.32
     - 29.31
     - 5.74
     - 4.85

Figures are on the circuits of commit 7c38222. The NF rises because the RF part's noise factor
goes up by 0.5 to 0.9 dB with `rfin` loaded by the notch, and the lower gain raises the baseband
part. The notch stand-in's own thermal noise adds 0.07 dB to the RF part at ss_cold.
