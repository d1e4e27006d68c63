NF at ss_cold with the extracted core
=====================================

On the schematic the NF estimate at ss_cold was 6.42 dB against the specification's 6.5 dB. With
the drawn preselect in its place it read 6.60 dB. The RF current into the mixer per volt of source
EMF fell from 0.02797 to 0.02724 (0.23 dB of gain) and the RF part's noise figure rose from 3.02
to 3.16 dB, so the baseband's share, referred through the lower gain, grew as well. The rise is
the wiring at `rfin`. In the notch band the paths' nodes n0 to n3 follow `op` through C_N, and
`op` swings about twice `rfin` in antiphase, so a capacitor from `rfin` to an n node or to `op`
loads `rfin` about three times its value. Taking groups of Magic's wiring capacitors out of the
extracted netlist of that run gave 6.49 dB without those on `rfin`, 6.57 dB without the coupling
between the n nodes and 6.56 dB without those on `gp` and `gl` (mostly C_GP's bottom plate over
the substrate, which `rfin` drives through C_GP). Every figure below is from `rx_noise` at
ss_cold with the extracted core, run here one bench at a time.

Attempts:

1. Layout. The switches' and the hold device's `rfin` strips run down past the active area onto
   a thin metal1 hub, their n strips are strapped at the top, the wide metal3 hub over the
   devices is gone, the `op` riser and C_GL sit further from C_GP, and each C_N track stops at
   its path's last unit in the row. The figure 3 (rfin to n0..n3 and op) + (rfin to vss) fell
   from 158 to 119 fF and the coupling between the n nodes by 20%. NF 6.565 dB. What is left on
   `rfin` is mostly the metal1 strips of the kit's transistor PCells themselves, 0.35 um apart
   over the whole finger (about 12 fF in the hold device and 4 fF in each switch).
2. Sizing, the LNTA's gm: the gm servo's r_0 from 0.9 to 0.85 um of rppd (150 to 145 ohm), so
   the servo holds the LNTA about 4% higher (103.9 to 107.5 mS over the corners, 93.0 to
   118.7 mS over the mismatch samples), on the layout of attempt 1. NF 6.491 dB, met with
   0.009 dB to spare. At tt, against the first drawn layout with the old r_0, the gain rose
   from 29.54 to 29.85 dB, the flatness from 3.36 to 3.40 dB and the power from 44.3 to
   45.9 mW.
   The same r_0 had been tried while closing the servo's mismatch and left out then, because it
   raised the compression at tt from 0.76 to 0.84 dB on the schematic. With the extracted core
   the compression at tt reads 0.798 dB with it, against 0.726 dB on the first drawn layout
   with the old r_0.

The margin of attempt 2 is thin. The revision of the input match moves the hold device off
`rfin`, which takes the largest single wiring load there with it, and budgets the NF at 6.2 dB
at every corner.
