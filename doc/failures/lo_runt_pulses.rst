LO outputs stuck low at ss_cold
===============================

In the first cut the phase NORs of lo_div drove the ph wires directly and lo_drv gated them with a 4 um series NAND. At ss, 1.08 V, -20 C the ph pulses had 100 ps edges and peaked at 0.93 V, so the 250 ps pulses shrank in every stage of the driver. lom0 stayed below 40 mV and lom2 peaked at 0.73 V, and the bench found no edges.

Each phase NOR now drives a two-inverter output buffer, which gives ph edges near 44 ps at ss_cold, and the gating NAND is 8 um. All eight outputs swing rail to rail at every sign-off corner (lo_check).
