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

Every block is transistors on the kit's sg13_lv MOS, rppd and cap_cmim, with the kit's `cparasitic` as estimated wire load. The leaf cells are xschem schematics in `xschem/`, netlisted by the build. `spice/tia.spice` and `spice/dabris_rx.spice` are the hand-written levels above them. The controller is synthesisable SystemVerilog in `rtl/` and runs inside ngspice through `d_cosim` with Icarus.

## Results

Figures of the schematic (no layout is drawn yet) from the whole `signoff run signoff/dabris.toml` named below. The NF is an estimate from two `.noise` runs, since ngspice has no periodic noise analysis. Rows that are not met stand in `signoff/pending` with their figure.

The figures below come from the whole `signoff run signoff/dabris.toml` of 2026-12-20 on commit c41dbac, run on 8 cores. The circuits have not changed since. Its verdict was SIGNOFF FAIL, because the pending list was not yet written. `.ci/run` on a clean clone of commit c74c8a7 then gave the same figures and SIGNOFF OPEN, with every miss in `signoff/pending`.

| Row | Limit | tt | Worst corner | Mismatch | Status |
|---|---|---|---|---|---|
| Conversion gain, I, LO+10 MHz | 26 dB min | 27.42 | 24.29 (ss_cold) | | missed at ss_cold and ss_hot |
| Conversion gain, Q, LO+10 MHz | 26 dB min | 27.44 | 24.61 (ss_cold) | | missed at ss_cold |
| Flatness, LO+10 against LO+30 MHz | 3 dB max | 3.22 | 4.13 (ss_hot) | | missed at tt, ss_hot and ss_cold |
| S11, worst of six tones | -10 dB max | -10.09 | -9.76 (ss_hot) | | missed at ss_hot, ss_cold and ff_cold |
| Compression, -8 dBm at LO+80 MHz | 1 dB max | 3.50 | 4.77 (ss_cold) | 3.82 (4 samples) | missed |
| NF estimate | 6.5 dB max | 6.01 | 6.69 (ss_cold) | | missed at ss_cold |
| Test-mode conductance error | 15% max | 1.92 | 4.56 (ss_hot) | 2.20 (8 samples) | met |
| Power at tt | 56 mW max | 32.63 | | | met |
| TIA differential phase margin | 45 deg min | 68.1 | 66.1 (ss_hot) | | met |
| TIA common-mode phase margin | 45 deg min | 75.0 | 70.2 (ff_cold) | | met |
| Bias start-up | 1000 ns max | 0 | 13.2 (ss_cold) | | met |
| NF estimate, stretch | 5 dB max | 6.01 | | | missed, gates nothing |
| Compression at -5 dBm, stretch | 1 dB max | 4.53 | | | missed, gates nothing |
| Model agreement, controller bench, reset test and flow | | | | | not built yet |

The project's own rows from the same run:

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| TIA output common mode after a supply ramp | 50 mV max | 3.3 | 7.3 (ff_cold) | met |
| LNTA device gm | 90 mS min | 94.2 | 75.9 (ss_cold) | missed at ss_cold and ss_hot |
| `atest` routing error in test mode | 5 mV max | 0.45 | 0.70 (ss_cold) | met |
| `atest` disturbance in linear mode | 5 mV max | 0.0003 | 0.0006 (ff_cold) | read as a unit slip in that run, since marked as printed |
| LO phase gap | 5 ps min | 20.1 | 11.7 (ff_cold) | met |
| LO duty | 20 to 25% | 22.9 | 20.4 (ss_cold) | met |
| LO phase order | 1 | 1 | 1 | met |
| LO outputs held when stopped | 50 mV max | 0.017 | 0.026 (ff_cold) | read as a unit slip in that run, since marked as printed |
| Divider at a 2.6 GHz clock, ss_hot | 1 | | 1 | met |

The planted fault `rf_half` (R_F drawn at half its value) failed `function_tt` in that run, as it must. `test_short_path1` was added after it, and a run of `pre_test` on a patched copy gave a test-mode error of 97% at tt.

## Pins

| Pin | Direction | Use |
|---|---|---|
| rfin | in | RF input from a 50 ohm source, AC-coupled off chip (100 pF or less) |
| clk | in | CMOS clock at 2 f_LO |
| out_ip, out_in, out_qp, out_qn | out | Baseband outputs, each loaded by 1 pF |
| atest | analog | Baseband test output in test mode, open otherwise |
| vhold | in | About 1.4 V from the tester in test mode, held at vss in linear mode |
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

The project needs the `signoff` command, which judges every row of the specification over corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice with the kit's OSDI models, xschem, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`.

    make typical      # sets up Python, builds the netlists and the controller, runs the whole receiver at tt
    make test         # unit tests of the measurement code, the controller cosimulation and the NF deck
    make check        # what CI runs: the tests, then the whole signoff run, then signoff/pending

`make setup` makes a virtual environment in `build/venv` with numpy, scipy, scikit-rf and pytest from PyPI. One bench at one corner runs with `signoff sim signoff/dabris.toml BENCH --corner tt --samples 0`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| rx_twotone | whole receiver, tones at LO+10 and LO+30 MHz, mode loaded through the serial pins | gain_db, gain_q_db, flat_db, power_mw, settle_db |
| rx_multitone | whole receiver, six tones from LO-15 to LO+12.5 MHz, 400 ns window | s11_db (worst of six) |
| rx_blocker | whole receiver, wanted tone alone and then with the blocker at LO+80 MHz (`pblk_dbm`) | comp_db, settle_db |
| rx_noise | .noise of the RF part at LO+10 MHz with mixer path 0 held on, and of the TIA at 10 MHz | nf_db (estimate) |
| pre_test | bias, disabled LNTA, preselect and LO generation: .ac at 1 MHz in test mode, transient at LO+300 MHz in normal mode | g_err_pct, vg_peak_v |
| tia_loop | Middlebrook loop gain of the differential and common-mode loops with the mixer | pm_dm_deg, pm_cm_deg, f0_mhz, q |
| tia_start | supply ramp of bias and both TIAs | cm_err_mv |
| bias_start | supply ramp of bias with the cells it feeds | start_ns |
| lnta_ac | LNTA gm into an AC short and its input capacitance | gm_ms, c_in_pf |
| atest_check | test-mode routing through `atest_mux` | route_err_mv, open_err_mv |

Conversion gain is the differential output amplitude at the baseband tone over half the source EMF, computed in `dabris/post.py` from the saved nodes. S11 comes from the voltage at `rfin` and the current into it at each tone.

Each ngspice run is single-threaded. The times below are the wall times of single runs at tt during the whole run named above, with up to eight runs sharing eight cores.

| Bench | Simulated | Time of one run |
|---|---|---|
| rx_twotone | 300 ns transient | 6.5 min |
| rx_multitone | 500 ns transient | 11.1 min |
| rx_blocker | 500 ns transient | 11.2 min |
| pre_test | .ac and a 200 ns transient | 1.7 min |
| lo_check | 50 ns transient | 50 s |
| tia_start, bias_start | supply ramps | 3 s or less |
| rx_noise, tia_loop, lnta_ac, atest_check | .ac, .noise, .op | 1 s or less |

A lone 200 ns run of the whole receiver at ss_cold, measured with nothing else running, took 200.6 CPU-seconds (3.3 min). The whole run took 33.6 min of wall time and 196 CPU-minutes on 8 cores, against the plan's 150 core-minutes. That miss stands in `signoff/pending`. `.ci/run` on a clean clone with an empty HOME, the same run plus the package installs, the unit tests and both planted faults, took 60.3 min of wall time and 346 CPU-minutes on 8 cores. That is twice CI's 30-minute aim, and a machine with two cores would not finish within CI's 120 minutes.

## Drawn core

The preselect (G_M,P, its switches and the common-centroid C_N array) is the one cell to be drawn. It is not drawn yet, so every figure here is from its schematic. Once it is, `rx_twotone`, `rx_blocker` and the model comparison take the preselect netlist extracted in the same run, and a run without that netlist fails rather than falling back to the schematic. The core also gets its own configuration of kind analog for DRC, LVS and extraction.

## Documents

- `doc/design_review.rst`: the faults found in the plan before design, their fixes and the runs that cover them.
- `doc/failures/`: one note for each design failure met on the way, with its cause and fix.
