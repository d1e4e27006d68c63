CI over its CPU budget
======================

A whole `.ci/run` must stay within 240 CPU-minutes on the 8-core machine. Nearly all of it is
the whole-receiver transients: `rx_blocker` (nine runs), `rx_multitone` (four runs of 500 ns)
and `rx_twotone` (five), then `pre_test` (sixteen short runs of the rfin-side cells).

Cause
-----

About 90% of a run is the evaluation of the PSP models, so the cost is the number of Newton
iterations times the number of transistors. `rusage all` on 20 ns of `rx_twotone` at tt showed
where the iterations went. The pulse clock sets four breakpoints in every 500 ps period, and
ngspice cuts its step to a tenth at each one and doubles it back, so the step sat at the 10 ps
maximum only between edges. The truncation error never bound the step: `trtol` of 1, 7 and 50 and
`itl4` of 20 and 40 on 20 ns, and `itl4` of 3 on 5 ns, gave the same time points and iterations
to the last count. The rejected points (9%) fell to none with the smooth clock and to one with the
pulse clock at a relative tolerance of 5e-3.

Attempts
--------

1. Trapezoidal integration and the shortest windows the rows allow (`rx_twotone` 200 ns,
   `rx_blocker` 350 ns, settling read from an overlapping window): the clean-clone run of
   519ca37 took 313 CPU-minutes, against 340 for the first cut.
2. Shorter settling (50 ns instead of 100 ns, and `pre_test` at 80 ns): tried in development
   and withdrawn, because the specification fixes every transient row at one 100 ns window
   after 100 ns of settling.
3. `reltol` 3e-3 for every bench and four runs at once instead of eight: the clean-clone run of
   af3586b took 315 CPU-minutes and 92.4 min of wall time. Four runs at once saved no CPU.
4. The clock as a behavioural source with raised-cosine edges and no breakpoints, `reltol` 5e-3,
   the KLU solver, and `lo_check` at a 4 ps step instead of 2 ps. The clean-clone run of
   ac915e6 took 230 CPU-minutes (13,719 s user, 95 s system) and 35.6 min of wall time.

Measurements behind attempt 4, on 20 ns of `rx_twotone` at tt:

.. list-table::
   :header-rows: 1

   * - Run
     - Newton iterations
     - Accepted points
     - Rejected points
   * - pulse clock, reltol 3e-3
     - 10,617
     - 2,697
     - 235
   * - smooth clock, reltol 3e-3
     - 8,902
     - 2,118
     - 189
   * - smooth clock, reltol 5e-3
     - 7,947
     - 2,029
     - 0
   * - smooth clock, reltol 5e-3, 15 ps maximum step
     - 7,477
     - 1,581
     - 388

KLU left the iterations unchanged and took 4% less CPU. A larger maximum step was not taken,
since it traded fewer points for more rejections. Whole runs at tt, two to four started together:
`rx_twotone` took 485 CPU-seconds before and 345 after, and moved the gain by +0.002 dB, the Q
gain by +0.008 dB and the flatness by -0.002 dB. `rx_blocker` took 780 and 592 CPU-seconds and
moved the compression from 0.7618 to 0.7487 dB (2.339 to 2.322 dB at -5 dBm). On `lo_check` at
ff_cold the 4 ps step gave a smallest gap of 7.41 ps against 7.36 ps at 2 ps.

ngspice's `.noise` does not run with KLU, so `rx_noise` selects the sparse solver in its own
deck. Its NF at tt stayed at 5.61 dB.

5. A 15 ps maximum step for `rx_twotone`, `rx_blocker` and `rx_multitone`, tried in development
   and withdrawn. At tt it moved the compression by +0.028 dB (+0.084 dB at -5 dBm) and the gain
   by -0.013 dB, and the whole runs took more CPU, not less (392 against 315 s for `rx_twotone`),
   because the longer steps were rejected more often.

Clean-clone runs of the same decks, with equal figures in all of them, measured 230 CPU-minutes
(ac915e6), 227 (e209cd0), 242 (c3d30c5, 14,442 s user, 91 s system, 37.2 min of wall time), 253
(504b672, 15,077 s user, 105 s system, 40.5 min), 184 (d507064, 10,960 s user, 66 s system, 27.5
min) and 192 (7258092, 11,456 s user, 69 s system, 29.3 min). The decks of c3d30c5 and 504b672
differ from those of ac915e6 only by an unused parameter and comments, and in d507064 only
`rx_noise` changed, in how it finds its window (7258092 changes a unit test), so the spread is the
machine's. The same deck has also taken up to a third more CPU from one hour to the next (534 s for
`rx_twotone` at tt in the run of af3586b, 389 s in development the same day). The last two readings
are within the budget and the others within 10% of it, so the decks are left as they are, and any
further cut takes only simulated time that no row needs.

With the preselect drawn, every receiver bench simulates its extracted netlist, and `.ci/run` also
runs the core's own configuration (DRC, LVS, extraction, four `core_test` runs and a planted layout
fault). Magic writes every finger and capacitor unit of the core as its own device, 162 transistors
where the schematic has 20, and `rx_twotone` at tt then took 309 CPU-seconds alone against about
260 for the schematic. With the parallel devices merged into devices with m (`dabris/reduce.py`)
it took 259 s, with the same figures to every printed digit. Clean-clone runs measured 192
CPU-minutes (0c80d82, 11,464 s user, 72 s system, 31.0 min), whose planted fault
`test_short_path1` stopped before its runs, and 235 (5acf98d, 14,024 s user, 88 s system,
37.1 min) with every fault run. Both are within the budget.
The clean-clone run of 556f880, whose decks and figures equal those of 5acf98d, read 266
CPU-minutes (15,876 s user, 99 s system, 41.5 min of wall time), 11% over the budget, with every
bench about 13% slower than in the run of 5acf98d. That is outside the 10% band, so the budget is
back in `signoff/pending` until a run reads within it or simulated time that no row needs is found.

The model bench adds five runs of about 7.5 CPU-minutes each (four corners and the planted fault
`rf_half_model`), each a short set of block benches, a 140 ns transient of the notch and the
mixer with the LO running, and the 200 ns `rx_twotone` deck that the model is compared with. The
controller's flow adds 1.5 CPU-minutes. The clean-clone run of 483585f with all of these read 247
CPU-minutes (14,731 s user, 107 s system, 41.0 min of wall time), 3% over the budget and within
the 10% band, so it is recorded as it is and the budget is out of `signoff/pending`. Every other
bench ran as fast as in the run of 5acf98d or faster (`rx_blocker` 63.8 against 76 min). The
clean-clone run of 061ed5c, with the same decks, read 246 CPU-minutes (14,625 s user, 108 s system,
40.7 min of wall time).

The clean-clone run of c3980de, with the OTA's larger first and output stages of the NF repair,
read 120 CPU-minutes (7,133 s user, 68 s system, 20.0 min of wall time) on the 8-core machine of
its session, about half of the 483585f run, with every bench about half as long (`rx_blocker` 31.6
against 63.8 min). The decks are those of 483585f but for the circuits changed here. The two runs
were not repeated on one machine, so the machine's share of the difference is not measured. It is
recorded as it is.
