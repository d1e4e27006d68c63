Phase overlap from AND gates on the latch buffers
=================================================

A NAND and inverter on the latch buffer outputs gave pulses of 31% duty at tt and 35% at ss_cold, with adjacent phases overlapping by 45 ps and 79 ps. In the divider latch the node that falls leads the node that rises by 10 to 20 ps. The AND gates started each pulse on the leading (falling) node of one transition and ended it on the lagging (rising) node of the next.

The phases are now NORs of the inverted latch nodes. A pulse starts on the lagging edge of one latch transition and the previous pulse ends on the leading edge of the same transition, so the latch skew opens a gap at every boundary instead of an overlap.
