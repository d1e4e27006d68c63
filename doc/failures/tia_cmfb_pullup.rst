TIA outputs held near ground by the CMFB
========================================

In the first operating point both TIA outputs sat at 0.11 V. The CMFB diode could feed the second-stage pMOS sources (M6) with at most 1.2 mA, which is less than the 1.5 mA of M5 plus the 375 uA of the input sink, so the CMFB ran out of range.

M6 is now 30 units of the 4 um CMFB diode, and the CMFB tail is sized so that 30 times half the tail equals the M5 current plus the sink current. With the whole tail in the diode the pull-up reaches twice that.
