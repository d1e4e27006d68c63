Divider failing above 2.75 GHz at ss_hot
========================================

With 3/6 um latch buffers, which drive the next pass gate and two phase NORs, the divider dropped cycles at 2.9 GHz at ss_hot (period 1.19 times the expected one). The latch nodes reached only about 0.8 V before the pass gate closed, and the weak keeper finished the swing too slowly for the next latch. A stronger keeper (1.5/2.5 um) made it worse (period ratio 1.49), and wider pass gates alone did not help.

The latch buffers are now 5/10 um and the pass gates 5/7 um. At ss_hot the latches divide correctly up to 3.1 GHz and fail at 3.3 GHz. At 2.6 GHz the phase outputs swing to 1.06 V.
