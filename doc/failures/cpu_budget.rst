CI over its CPU budget
======================

A whole `.ci/run` must stay within 240 CPU-minutes on the 8-core machine. Nearly all of it is
the whole-receiver transients: `rx_blocker` (nine runs), `rx_multitone` (four runs of 500 ns)
and `rx_twotone` (five), then `pre_test` (sixteen short runs of the rfin-side cells).

Attempts:

1. Trapezoidal integration and the shortest windows the rows allow (`rx_twotone` 200 ns,
   `rx_blocker` 350 ns, settling read from an overlapping window): the clean-clone run of
   519ca37 took 313 CPU-minutes, against 340 for the first cut.
2. Shorter settling (50 ns instead of 100 ns, and `pre_test` at 80 ns): tried in development
   and withdrawn, because the specification fixes every transient row at one 100 ns window
   after 100 ns of settling. The receiver is settled to 0.01 dB by 40 ns, so the limit is the
   row's definition, not the circuit.
3. `reltol` 3e-3 for every bench and four runs at once instead of eight. Two `rx_twotone` runs
   at tt started together took 616 and 427 CPU-seconds at `reltol` 1e-3 and 3e-3, and moved
   gain by 0.004 dB and flatness by 0.004 dB; `rx_blocker` at tt moved compression by 0.001 dB
   (0.003 dB at -5 dBm). The four-unit gm servo added 24 devices, and in two runs started
   together it cost 8.5% more CPU per `rx_twotone` run (389 against 358 s). The clean-clone run
   of af3586b still took 315 CPU-minutes (18,722 s user, 198 s system) and 92.4 min of wall time. Its `rx_twotone` run at tt took 534 s against 389 s
   for the same deck in development, so the time of one run on this machine varies by about a
   third from one hour to the next. Four runs at once saved no CPU against the 313 CPU-minutes of
   eight at once in the run of 519ca37, and nearly doubled the wall time, so `JOBS` should go back
   to eight.

What remains is the count of whole-receiver runs that the locked rows ask for (corners,
samples and the stretch run) and the 500 ns of `rx_multitone` that its 400 ns window needs.
`cpu_budget` stands in `signoff/pending`.
