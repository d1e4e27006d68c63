# DABRIS receiver input

DABRIS is the current-mode input of the sub-GHz channel of a small-cell base-station receiver on IHP SG13G2. An inverter LNTA turns the voltage at `rfin` into a current, a four-phase passive mixer commutates it into two TIAs, and the TIAs deliver differential I and Q baseband voltages. Beside the LNTA sits a parallel preselect filter: an inverter transconductor G_M,P with a four-path notch impedance Z_N in its feedback. Near the LO Z_N is high and the preselect barely loads `rfin`. Far from the LO Z_N falls, the preselect's input drops toward 1/G_M,P, and a blocker's current is sunk before the LNTA sees it (A Highly Linear Receiver Using Parallel Preselect Filter for 5G Microcell Base Station Applications, Section II-A). A divide-by-two makes the four 25% LO phases from a 2 GHz clock, and a serial controller sets the mode.

```
            +--------+  rfx   +-------+ bb_ip,bb_in  +-----+  out_ip,out_in
 rfin --+---| lnta   |------->| mixer |------------->| tia |--------------> I
        |   +--------+        |       | bb_qp,bb_qn  +-----+  out_qp,out_qn
        |                     |       |------------->| tia |--------------> Q
        |   +-------------+   +-------+              +-----+
        +---| preselect   |      ^ lom0..3              ^ ib, vcm
            | Gm,P + Z_N  |      |                      |
            +-------------+   +--------+  clk      +------+
              ^ loz0..3, tst  | lo_div |<-------   | bias |
              | vhold, vzg    | lo_drv |           +------+
              +---------------+--------+
 sclk sdi sload rst_n --> dabris_ctrl --> lnta_en pre_en test lo_en lo_rst atest_sel --> atest_mux --> atest
```

Every block is transistors on the kit's sg13_lv MOS, rppd and cap_cmim, with the kit's `cparasitic` as estimated wire load in every cell but the drawn preselect core, which is simulated from its extracted layout. The leaf cells are xschem schematics in `xschem/`, drawn with wires and with repeated structures as subcells, and netlisted by the build. `spice/tia.spice` and `spice/dabris_rx.spice` are the hand-written levels above them. The controller is synthesisable SystemVerilog in `rtl/` and runs inside ngspice through `d_cosim` with Icarus.

The LNTA's gate and the preselect's pMOS take their bias from a gm servo in `bias`. It holds a replica pair of the LNTA nMOS, at the LNTA's own channel length, current density and output DC, at gm = 2 / r_0 with r_0 an rppd resistor and a 93 mV gate step between the two replicas. Every replica and mirror of the servo is four separate unit devices, because the kit draws one channel-length error per device whatever its width, and the units average it. The LNTA gm then holds 104.0 to 107.6 mS over the sign-off corners (`lnta_gm`) and 93.1 to 118.8 mS over the mismatch samples (`lnta_gm_mismatch`), and the gain follows R_F. The preselect's output carries a diode-connected copy of G_M,P at a third of its size, which holds its voltage gain near 2 from 1 MHz to 1.3 GHz, so `op` swings about 0.12 V under the blocker instead of 0.3 V.

## Results

Figures from the whole `signoff run signoff/dabris.toml` inside `.ci/run` on a clean clone of commit c3980de, run on 8 cores with an empty HOME, which ended SIGNOFF OPEN. Every receiver bench in it simulates the drawn preselect from its extracted layout and the other cells from their schematics (signoff's `netlist` column reads "schematic" because those cells have no layout). The schematic column repeats gain and compression with the preselect's schematic in its place, from `make schematic-figures` run here on commit 43d0c43, whose circuits and layout are those of c3980de. The worst corner is the one farthest toward the limit. The NF is an estimate from two `.noise` runs, since ngspice has no periodic noise analysis, with the source taken at 290 K. Rows that are not met stand in `signoff/pending` with their figures. The project's own rows follow the locked ones.

| Row | Limit | tt | Worst corner | Mismatch | Schematic, tt and worst | Status |
|---|---|---|---|---|---|---|
| gain | 26 dB min | 29.98 | 27.41 (ss_cold) |  | 30.17, 27.61 (ss_cold) | met |
| flatness | -3 to 3 dB | 3.31 | 4.59 (ss_hot) |  |  | missed at ss_cold, ss_hot, tt |
| s11 | -10 dB max | -8.68 | -7.58 (ss_hot) |  |  | missed at ss_cold, ss_hot, tt |
| compression | 1 dB max | 0.729 | 5.37 (ss_cold) |  | 0.749, 5.31 (ss_cold) | missed at ss_cold, ss_hot |
| nf | 6.5 dB max | 5.36 | 6.09 (ss_hot) |  |  | met |
| testmode | 15 % max | 4.53 | 10.23 (ss_hot) |  |  | met |
| power | 56 mW max | 51.13 |  |  |  | met |
| nf_stretch | 5 dB max | 5.36 |  |  |  | missed at tt, stretch, gates nothing |
| compression_stretch | 1 dB max | 2.03 |  |  | 2.30 | missed at tt, stretch, gates nothing |
| function_tt | 26 dB min | 29.98 |  |  | 30.17 | met |
| function_q | 26 dB min | 29.99 | 27.71 (ss_cold) |  | 30.18, 27.90 (ss_cold) | met |
| testmode_mismatch | 15 % max |  |  | 6.62 (8 samples, 0.81 to 6.62) |  | met |
| compression_mismatch | 1 dB max |  |  | 0.809 (4 samples, 0.591 to 0.809) |  | met |
| tia_dm_stability | 45 deg min | 66.50 | 64.20 (ss_hot) |  |  | met |
| tia_cm_stability | 45 deg min | 75.53 | 71.97 (ff_cold) |  |  | met |
| bias_startup | 1000 ns max | 43.2 | 99.1 (ss_cold) |  |  | met |
| model_gain | 1 dB max | 0.057 | 0.369 (ff_cold) |  |  | met |
| logic_bench | 0 max | 0 |  |  |  | met |
| logic_reset | 0 max | 0 |  |  |  | met |
| logic_route | 0 max | 0 |  |  |  | met |
| logic_setup | 0 ns min | 1.401 |  |  |  | met |
| logic_hold | 0 ns min | 0.133 |  |  |  | met |
| tia_startup | 50 mV max | 0.202 | 5.54 (ss_hot) |  |  | met |
| lnta_gm | 90 mS min | 106.4 | 104.0 (ff_cold) |  |  | met |
| lnta_gm_mismatch | 85 to 125 mS |  |  | 93.07 to 118.8 (8 samples) |  | met |
| atest_route | 5 mV max | 0.446 | 0.700 (ss_cold) |  |  | met |
| atest_open | 5 mV max | 0.000267 | 0.000613 (ff_cold) |  |  | met |
| lo_gap | 5 ps min | 15.02 | 7.41 (ff_cold) |  |  | met |
| lo_duty | 20 to 25 % | 23.40 | 24.19 (ff_cold) |  |  | met |
| lo_order | 1 min | 1 | 1 (tt) |  |  | met |
| lo_stop | 50 mV max | 0.429 | 0.555 (ss_hot) |  |  | met |
| lo_toggle | 1 min at 2.6 GHz |  | 1 (ss_hot) |  |  | met |
| model_gain_tt | 26 dB min | 30.04 (model) |  |  |  | met |

The drawn core alone, `signoff run signoff/preselect.toml` in the same `.ci/run`, ended SIGNOFF PASS: DRC and LVS clean, and `testmode_core` at 1.28, 7.54, 3.43 and 12.92% at tt, ss_hot, ss_cold and ff_cold against 15%. The core is 378.2 by 170.5 um (64,483 um2), of which the C_N array with its dummies takes about half.

Against the preselect's schematic, the drawn core moves the gain by -0.18 to -0.21 dB and the compression by -0.11 (ff_cold) to +0.07 dB (ss_cold).

`rx_noise` shows the notch paths and the mixer input by their translated impedance from its own transient and refers the baseband noise through that transient's conversion. Its `gain_est_db` reads 29.99, 28.96, 27.45 and 29.26 dB at tt, ss_hot, ss_cold and ff_cold against 29.98, 28.93, 27.41 and 29.26 dB from `rx_twotone`, within 0.04 dB. Both the RF noise factor and the baseband part take the source at 290 K, while the circuit's own noise is at the corner's temperature (see "NF estimate with the source at 290 K" in `doc/failures/`). At the 85 C crossings of `doc/crossed_corners.rst` the estimate reads 6.17 dB at ff and 1.32 V, 5.79 dB at ff and 1.08 V (both with bcs passives) and 5.78 dB at tt and 1.08 V. The notch gate peaks at 1.628 V at ff_cold (`vg_peak_v` of `pre_test`); over the mismatch samples at tt it reaches 1.640 V.

All five planted faults were caught in that run (`rf_half` fails `function_tt` and `rf_half_model` fails the model's own `model_gain_tt` with the same patch, `test_short_path1` fails `testmode`, `mode_lsb_first` fails `logic_bench`, and `cn_wrong_path` fails the core's `lvs`), and its 152 unit tests passed.

## Pins

| Pin | Direction | Use |
|---|---|---|
| rfin | in | RF input from a 50 ohm source, AC-coupled off chip through 100 pF. A 4.7 pF capacitor takes the gain below the specification at ss_cold |
| clk | in | CMOS clock at 2 f_LO, 1.0 to 2.0 GHz, 50% duty. The divider uses both edges, and a 45% duty takes the I gain below the specification at ss_cold |
| out_ip, out_in, out_qp, out_qn | out | Baseband outputs, each loaded by 1 pF |
| atest | analog | Baseband test output in test mode, open otherwise |
| vhold | in | 1.40 V from the tester in test mode, held at vss in linear mode. The test-mode conductance follows `vhold`, and 0.1 V either side fails the test-mode row |
| rst_n, sclk, sdi, sload | in | Controller, 1.2 V CMOS |
| vdd, vss | supply | 1.08 to 1.32 V |

## Mode register

Eight bits are shifted in MSB first on rising `sclk`. A rising `sload` applies the word only after exactly eight `sclk` edges since the previous `sload`, otherwise the mode is kept. Reset selects linear mode.

| Bit | Name | Reset | Function |
|---|---|---|---|
| 0 | lnta_en | 1 | LNTA on |
| 1 | pre_en | 1 | Preselect G_M,P on |
| 2 | test | 0 | LNTA off and LO stopped, path 0 of Z_N held on with its R-C node shorted, baseband to `atest` |
| 3 | lo_en | 1 | LO drivers running |
| 5:4 | atest_sel | 00 | Output routed to `atest`: I+, I-, Q+, Q- |
| 7:6 | spare | 00 | Ignored |

## Use

The project needs the `signoff` command, which judges every row of the specification over corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice with the kit's OSDI models, xschem, Icarus Verilog, KLayout with a Python that has its `klayout` module (named by `PYTHON_EXE`), Magic, netgen and the IHP SG13G2 kit under `PDK_ROOT`.

    make typical        # sets up Python, builds the netlists, the controller and the core's layout, runs the whole receiver at tt
    make test           # unit tests of the measurement code, the tables, the controller cosimulation, the NF deck and make typical
    make check          # what CI runs: the tests, the core's signoff run, the receiver's signoff run (eight runs at once, JOBS=8), then signoff/pending
    make layout         # the preselect core's GDS, build/gds/preselect.gds, from layout/preselect.py
    make doc/preselect_layout.png  # the layout's picture, drawn from that GDS by KLayout
    make schematic-figures  # outside CI: gain and compression at every corner with the preselect's schematic
    make blocker-table  # outside CI: the blocker path stage by stage at tt and ss_cold, into doc/blocker_table.rst
    make crossed        # outside CI: each block bench at the crossed corners, into doc/crossed_corners.rst
    make model          # the behavioural model under Verilator, build/model/model_main
    make -f ctrl.mk ctrl-bench  # the controller's testbench in Icarus
    make area           # the drawn core's area and an estimate for the rest
    make records RECORD_RUN=DIR RECORD_NAME=NAME  # outside CI: the model's sweeps from a finished run, into records/ and doc/records.rst
    make plots RECORD_RUN=DIR RECORD_NAME=NAME    # the datasheet's plots from those records and that run
    make datasheet-tables RECORD_RUN=DIR RECORD_NAME=NAME  # the datasheet's results tables from that run
    make model-params RECORD_RUN=DIR RECORD_NAME=NAME  # the tt parameters that the controller's testbench reads, into model/tt.params

`make typical` is a first look, not a sign-off. It prints what it runs and about how long it takes, runs `rx_twotone` at tt through `signoff sim`, and ends with exit 0 once every row of that bench has a figure, naming the rows that the design misses at tt. It exits 1 when the build, the simulation or a figure fails. `make check` is the sign-off over every corner and mismatch sample.

`make setup` makes a virtual environment in `build/venv` with numpy, scipy, scikit-rf, pytest and matplotlib from PyPI. The model needs Verilator, the controller's testbench Icarus Verilog, and the flow OpenROAD-flow-scripts under `FLOW_HOME` with Yosys and OpenROAD. One bench at one corner runs with `signoff sim signoff/dabris.toml BENCH --corner tt --samples 0`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| rx_twotone | whole receiver, tones at LO+10 and LO+30 MHz, mode loaded through the serial pins, 200 ns | gain_db, gain_q_db, flat_db, power_mw, settle_db |
| rx_multitone | whole receiver, six tones from LO-15 to LO+12.5 MHz, 400 ns window after 100 ns | s11_db (worst of six) |
| rx_blocker | whole receiver, wanted tone alone, then the blocker at LO+80 MHz (`pblk_dbm`) from 200 ns, 350 ns | comp_db, settle_db |
| rx_noise | 140 ns of the RF cells, LO and mixer with a tone at LO+10 MHz, the TIA inputs shown by their 10 MHz impedance, then .noise of the RF part at LO+10 MHz with the notch paths and the mixer input shown by their translated impedance from that run, and of the TIA at 10 MHz | nf_db (estimate), nf_rf_db, gain_est_db, mixer_factor |
| pre_test | bias, disabled LNTA, preselect and LO generation: .ac at 1 MHz in test mode, transient at LO+300 MHz in normal mode | g_err_pct, g_norm_ms, vg_peak_v |
| core_test | `signoff/preselect.toml`: the extracted preselect alone, with `ib` and `vzg` from the bias cell, `vhold` and `tst` from the bench and the four LO phases through inverters like the notch drivers of `lo_drv`, test mode and normal mode as in `pre_test` | g_err_pct, g_norm_ms, loz_peak_v |
| tia_loop | Middlebrook loop gain of the differential and common-mode loops with the mixer | pm_dm_deg, pm_cm_deg, f0_mhz, q |
| tia_start | supply ramp of bias and both TIAs | cm_err_mv |
| bias_start | supply ramp of bias with the cells it feeds | start_ns, servo_ns |
| lnta_ac | LNTA gm into an AC short and its input capacitance | gm_ms, c_in_pf |
| lo_check | divider and drivers loaded by the mixer and the notch paths | gap_ps, duty_pct, order_ok, stop_mv, toggle_ok |
| atest_check | test-mode routing through `atest_mux` | route_err_mv, open_err_mv |
| model | command bench (`dabris/model_bench.py`): the block benches of `benches/model` at the corner, the model under Verilator, and the `rx_twotone` deck on the same cells | gain_err_db, model_gain_db, rx_gain_db, the block parameters |
| ctrl_bench | command bench: the controller's self-checking testbench in Icarus (`tb/ctrl_bench.sv`) around the model | errors, unknown_outputs |
| ctrl_flow | command bench (`dabris/ctrl_flow.py`): the controller through the stock OpenROAD flow for ihp-sg13g2, then timed one corner at a time | route_violations, setup_slack_ns, hold_slack_ns |
| blocker_nodes | outside CI: `rx_blocker` with the blocker path's inner nodes saved | the stage table |
| rx_iip3 | outside CI (`records/iip3.toml`): whole receiver, two -15 dBm tones at LO+80 and LO+150 MHz, 200 ns | im3_per_emf3 |

Conversion gain is the differential output amplitude at the baseband tone over half the source EMF, computed in `dabris/post.py` from the saved nodes. S11 comes from the voltage at `rfin` and the current into it at each tone. Settling is read from a second 100 ns window 20 ns before the measured one, rather than from an extra window after it.

Every bench runs with a relative tolerance of 5e-3 and the KLU solver, but for `rx_noise`, whose `.noise` runs only with the sparse solver. The clock comes from a behavioural source with raised-cosine edges, whose 10-90% time equals that of a 30 ps linear edge (`benches/include/clock.spice`). It sets no breakpoints, so ngspice no longer restarts its time step at each clock edge. Against the pulse clock at a tolerance of 3e-3, one run at tt moved the gain by +0.002 dB, the Q gain by +0.008 dB, the flatness by -0.002 dB and the compression by -0.013 dB (-0.017 dB at -5 dBm), and the test-mode error from 6.25 to 6.33%. `lo_check` steps at 4 ps, which moved the smallest gap at ff_cold by +0.05 ps against 2 ps. The receiver transients use trapezoidal integration. On the first cut at tt, the 200 ns trapezoidal `rx_twotone` gave 27.4307 dB of gain and 3.2195 dB of flatness against 27.4223 and 3.2159 dB from the 300 ns gear run, and the 350 ns trapezoidal `rx_blocker` gave 3.6887 dB of compression (4.5438 dB at -5 dBm) against 3.6906 (4.5350) from the 500 ns gear run. One trapezoidal `rx_twotone` run took 435 CPU-seconds and one gear run 833, with six runs sharing the eight cores.

Each ngspice run is single-threaded and `make check` runs eight at once on the eight cores. signoff reports no CPU time per run, so the table gives the time from each run folder's first command file to its newest file in the clean-clone run of c3980de, rows, samples and planted faults together, for both configurations. These times add up to 118 min against the 120 CPU-minutes that /usr/bin/time measured for the whole `.ci/run`.

| Bench | Runs | Simulated | One run | Bench |
|---|---|---|---|---|
| rx_blocker | 9 (four corners, four samples, -5 dBm at tt) | 350 ns | 188 to 241 s | 31.6 min |
| pre_test | 16 (four corners, eight samples, four for `test_short_path1`) | .ac and 200 ns of the rfin-side cells | 67 to 90 s | 21.8 min |
| rx_multitone | 4 | 500 ns | 270 to 346 s | 20.1 min |
| model | 5 (four corners, one for `rf_half_model`) | block benches, 110 ns of the LNTA, 140 ns of the notch and mixer, and the 200 ns `rx_twotone` deck | 200 to 261 s | 18.8 min |
| rx_twotone | 5 (four corners, one for `rf_half`) | 200 ns | 108 to 147 s | 10.0 min |
| core_test | 4 | .ac and 200 ns of the preselect alone | 80 to 81 s | 5.4 min |
| rx_noise | 4 | 140 ns of the RF cells, LO and mixer, .ac and .noise | 71 to 81 s | 5.0 min |
| lo_check | 5 (four corners, ss_hot also at 2.6 GHz) | 50 ns of the LO cells and their loads | 42 to 52 s | 3.9 min |
| ctrl_flow | 1 | the stock flow on 2 threads | 48 s | 0.8 min |
| tia_loop, tia_start, bias_start, lnta_ac, atest_check, ctrl_bench | 30 | .ac, .op, supply ramps and the controller's testbench | 6 s or less | 0.8 min |

`.ci/run` on a clean clone of commit c3980de with an empty HOME (package installs, unit tests, the core's signoff run with its DRC, LVS and planted fault, the receiver's signoff run with the model, the controller's testbench and flow, and its four planted faults) took 20.0 min of wall time and 120 CPU-minutes (7,133 s user, 68 s system) on 8 cores, half the plan's 240 CPU-minutes. The clean-clone runs of 483585f and 061ed5c, on another session's machine and with the circuits before the NF repair, read 247 and 246 CPU-minutes with every bench about twice as long. The two machines were not compared on one deck. `doc/failures/cpu_budget.rst` keeps the measurements.

## Model

`model/dabris_model.sv` is a real-number SystemVerilog model of the receiver, run under Verilator by `make model` (and under Icarus in the controller's testbench). It takes its parameters from a file of `name value` lines and computes, for a wanted tone at an offset from the LO, the conversion gain, S11, the compression by a blocker and the out-of-band third-order intercept. The chain is written as its equations: the rfin voltage from the 50 ohm source into the LNTA's input admittance beside the preselect's, the preselect's input (Z_N + r_o,P) / (1 + G_M,P r_o,P) with Z_N the translated R_N || C_N behind its switch and a shunt for the harmonics, the LNTA as a pi network (gm, R_FB, r_o, C_in) loaded by the mixer's translated input, the mixer factor into the two TIA sides against C_BB, and each TIA as R_F || C_F around an OTA of one pole. The blocker desensitises the mixer switches, whose channel saturates at v_ov / (2 r_on), and the TIA outputs, each a tanh of the OTA's output limit.

The `model` bench measures the parameters at its own corner and on the same cells as every receiver bench, the extracted core included, in three short decks: small-signal block benches with the LO stopped (`benches/model/blocks.sp`, the LNTA as a two-port, G_M,P and r_o,P from the preselect's normal and test modes, the mixer switch at two gate levels, C_BB, the TIA's network and input, and a DC sweep of the TIA for its output limit), path 0's R_N and C_N as drawn (`notch.sp`), and a 140 ns transient of the notch and the mixer with the LO running (`switching.sp`). The switching blocks do not follow the ideal 2/pi^2 translation, so each is fitted with three parameters to its admittance at LO+10 and LO+30 MHz (see "Model gain with the textbook four-path translation" in `doc/failures/`). The LNTA's third-order term comes from a 110 ns two-tone run of the LNTA alone (`lnta_im3.sp`). Then the bench runs the model and the `rx_twotone` deck on the same cells and prints the difference of the gains at LO+10 MHz.

In the clean-clone run of c3980de the model read 30.04, 28.73, 27.32 and 29.63 dB at tt, ss_hot, ss_cold and ff_cold against 29.98, 28.93, 27.41 and 29.26 dB from the transistors, 0.06 to 0.37 dB apart (`model_gain`). The droop at `rfin` from LO+10 to LO+30 MHz is close (1.73 against 1.91 dB at tt), but the model's flatness is 0.4 to 1.6 dB below the transistors' (2.49 against 3.31 dB at tt), its compression is well below theirs at the slow corners, and its out-of-band intercept is above theirs, so it is held to the gain alone. With R_F drawn at half its value (the planted fault `rf_half_model`) the model's own gain fell to 23.36 dB, 0.31 dB from the transistors', and `model_gain_tt` failed as it must. `make records` sweeps it with the parameters of a finished run into `records/model_blocker.csv` and `records/model_offset.csv`, with the tables in `doc/records.rst`: the blocker from 20 to 200 MHz at -8 and -5 dBm, the compression at every corner beside `rx_blocker`'s, and the intercept of two tones at LO+80 and LO+150 MHz beside one transistor run at tt (`rx_iip3`, 200 ns, outside CI).

## Controller

`rtl/dabris_ctrl.sv` is the mode register. Its testbench, `tb/ctrl_bench.sv`, drives the serial protocol from the tester's side and checks every output against a reference model of the register, and the receiver's gain through the model as the mode changes: exactly eight edges, 0 to 7 and 9, 12 and 16 edges, loads without edges, words back to back, the test override over every combination of the enables, every `atest_sel` value, the spare bits, and reset in the middle of a word. A reset test from time zero counts every output bit that is unknown. The bench found that a word was lost after a load without edges, which was fixed in the controller (see "Controller word lost after a load without edges" in `doc/failures/`).

`dabris/ctrl_flow.py` takes the controller through the stock OpenROAD flow for ihp-sg13g2 with `flow/ctrl/config.mk`: slow and fast corners, a hold margin of 0.1 ns, clock tree leaves of 8, the tracks on the cells' grid, fill cells without decaps, a 100 um core, and a fixed seed. Both tester clocks are 8 ns. The crossings between `sclk` and `sload` are bounded to one period with no hold check, because the protocol keeps one clock quiet while the other rises. The routed result is then timed with one corner's Liberty at a time, the flow's extracted parasitics and a 5% derate, setup at the slow corner and hold at the fast one.

In the same run the testbench counted no error and no unknown output, and the flow routed the controller with no violation, 1.401 ns of setup slack at the slow corner and 0.133 ns of hold slack at the fast one, in 48 s of wall time and 51 s of CPU. The planted fault `mode_lsb_first`, which shifts the word in LSB first, gave 503 errors.

## Drawn core

The preselect is the one drawn cell. `layout/preselect.py` places the kit's PCells (library SG13_dev) one at a time and draws the wires between them, and `make layout` writes `build/gds/preselect.gds`. The picture is drawn from that GDS by `make doc/preselect_layout.png`.

![preselect layout](doc/preselect_layout.png)

| Part | Drawing |
|---|---|
| C_N | 48 units of 0.5 pF (cap_cmim, 18.26 um square), twelve per path, in an 8 by 6 common-centroid core with a ring of 32 dummies. Every row is palindromic and holds two units of each path, so each path's centroid is the array's centre. The bottom plates share one Metal5 sheet on `op`, the dummies have both plates on `op`, and each core row carries one TopMetal2 track per path, in an order that alternates from row to row. The unit count sets C_N in 0.5 pF steps |
| R_N | The four 61 um rppd bars side by side with a dummy at each end |
| Switches | The four 40 um switches in one row, their `rfin` strips on one thin Metal1 hub below the row and their n strips strapped above it, each n line the same length to its collector |
| G_M,P | The nMOS as five 3-finger units alternating with the five single fingers of its diode load, the pMOS as thirteen 3-finger units alternating with the thirteen of its load |
| Test mode | The hold devices and their gate driver in a group of their own beside the switch row, the driver's pMOS in an NWell tied to `vhold` |
| Bias | R_GP and R_GL each as ten 77 um bars in series, beside C_GP and C_GL |

The cell is 378.2 by 170.5 um (64,483 um2). `signoff/preselect.toml` judges it alone: DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction with `parasitics = "c"`, and the row `testmode_core` from `core_test` on the extracted netlist. The planted layout fault `cn_wrong_path` wires one C_N unit to the wrong path and must fail LVS. The extracted wiring capacitance on the main nets is below, from the same layout.

| Net | Wiring capacitance | Largest parts |
|---|---|---|
| rfin | 66.7 fF | vss 19.4, n0 17.4 (the hold device), gp 9.2, n1 to n3 4.4 each, op 2.6 |
| op | 648.5 fF | vss 355.5 (the array's Metal5 sheet) |
| n0 to n3 | 299.0, 256.4, 261.9, 250.3 fF | each other 55 to 73, op 51 to 69 |
| gp | 65.0 fF | vss 37.2 (C_GP's bottom plate) |

In `signoff/dabris.toml` the preselect has its layout, `parasitics = "c"` and `extracted = "build/extracted/preselect_merged.spice"`, so every receiver bench simulates the drawn core. Before it simulates that netlist, signoff extracts the GDS again and refuses a netlist that is not an extraction of it, and a run without the GDS gives no figure (tried here with `pre_test` at tt). That netlist is Magic's (from `signoff extract`), with the parallel fingers and capacitor units that Magic writes one by one merged by `dabris/reduce.py` into devices with m. ngspice simulates m copies exactly as that many devices, and the kit's model gives a multi-finger device (ng) less gate-drain capacitance than its fingers drawn apart, so the fingers keep their own size. Alone on this machine at tt, `rx_twotone` on the merged netlist of the first drawn layout took 259 s against 309 s on Magic's, with the same gain (29.538 dB) and flatness (3.36035 dB) to every printed digit, and the core alone gave the same input admittance at 1 MHz, 1 GHz and 2 GHz to seven digits.

## Area

The drawn core is 64,483 um2. The cells that are not drawn are estimated by `make area` from each device's footprint with its spacing, scaled by 2.42, the ratio of the drawn core's area to its own device sum: 273,781 um2 in all, of which the mixer with its C_BB takes 152,281 and the two OTAs 47,331, for a receiver of about 0.34 mm2 without the controller (commit 43d0c43). `doc/datasheet.rst` lists the estimate cell by cell.

## Documents

- `doc/design_review.rst`: the faults found in the plan before design and in the revised plan, their fixes and the runs that cover them.
- `doc/blocker_path.rst`: the blocker budget and the measured blocker path, stage by stage, of the first cut and of the current design.
- `doc/crossed_corners.rst`: the block benches at the crossed corners, generated by `make crossed`.
- `doc/schematics.rst`: the subcells, and how the redrawn schematics were shown to match the first cut's netlists.
- `doc/datasheet.rst`: the IP as a reference manual, with its pins, modes, register, results, plots and area.
- `doc/records.rst`: the model's blocker sweep, intercept and compression at every corner, generated by `make records`, with the transistor points beside them.
- `doc/failures/`: one note for each design failure met on the way, with its cause and fix, and the recorded attempts on the rows still open.
