Receiver disabled at the operating point
========================================

The first whole-receiver runs read 27.8 dB at tt while the supply current still rose from 17 to 24 mA over the first 200 ns, and the two measurement windows disagreed by 2.1 dB. ngspice solves the operating point before the cosimulated controller has run, with every logic output at 0. The enables were active high, so the operating point had the LNTA and the preselect switched off, and the preselect's pMOS gate, AC-coupled through 400 kohm and 5 pF, then needed microseconds to return. The gain of that run was taken without a working preselect.

The controller's outputs are now defined so that 0 is linear mode with the divider held in reset (`lnta_off`, `pre_off`, `lo_off`, `lo_rst_n`), and `mode_buf` turns them into the cells' enables. A controller that has not been reset therefore also leaves the receiver working. The LNTA's gate bias resistors were cut from 20 kohm to 5 kohm at the same time, so that its gates settle in 10 to 20 ns after a step. The two windows of `rx_twotone` at tt now agree within 0.001 dB.

Enabling the preselect after it was disabled still takes microseconds, because the pMOS gate corner must stay below 100 kHz for the test-mode row. Mode changes are not timed by any row.
