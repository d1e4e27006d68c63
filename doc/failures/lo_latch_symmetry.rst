Gap depending on the phase boundary
===================================

With reset moved out of the clock, the loop of latch 2 was reset through a NOR (with rst) on one polarity and a NAND (with rstb) on the other, and latch 1 carried matching gates with tied inputs. x and its complement then saw different drive and different gate loads. The gap between neighbouring phases at tt ranged from 8.5 ps to 25.9 ps depending on the boundary, and at ss_cold from 27 ps to 62 ps.

Both latches now use plain inverter buffers. Reset transistors that overpower the pass gates sit on all four latch nodes (nMOS on x1 and x2, pMOS on x1b and x2b), and dummy transistors give every node the same one nMOS and one pMOS drain. The four gaps now agree within 1.1 ps at every corner.
