Driver pulses collapsing at the slow corners
============================================

To open a gap, the driver inverters of lo_drv were given skewed ratios (p/n 1 in the first inverter and 3 in the pre-driver). The width lost in each stage depends on the n/p strength near threshold, which moves with the corner. Pulses narrowed by 50 ps at tt, dropped to 6.8% duty at ss_hot, and were lost at ss_cold.

The driver inverters are back at p/n 1.8 to 2.75, and the gap is set only by the gating NAND (10 um pMOS against an 8 um nMOS stack). The gap grows by only 1 to 7 ps through lo_drv at the four corners, and most of the gap comes from the divider.
