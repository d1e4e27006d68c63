Unequal I and Q pulse widths from the clock reset gate
======================================================

Reset first stopped the clock with NAND(clk, rstb), followed by an inverter for ck and a pass gate and inverter for ckb. The NAND and the loaded inverter distorted the clock to 56.6% duty at tt and 63.6% at ss_cold. The pulses of ph0 and ph2 follow the high time of ck and those of ph1 and ph3 its low time, so at ss_cold they measured 26% and 19%.

Reset no longer touches the clock path. ck comes from two equal inverters, ckb from an always-on pass gate and one inverter, and a cross-coupled pair aligns the two crossings. The ck duty is 49.9% to 50.0% at all four corners, and the four phase widths at lom agree within 0.8% of the LO period.
