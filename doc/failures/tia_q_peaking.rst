Baseband Q of 0.9 after raising the OTA bandwidth
=================================================

Cutting the Miller capacitor to 1.7 pF moved f0 from 41 to 49 MHz at tt, so that the slow corners stay above 39 MHz. The baseband Q then rose to 0.88 (0.90 at ss_hot) and the differential margin fell to 57 degrees, because the second-stage pole and the 160 ohm nulling resistor left too little phase at the 60 MHz crossover.

The nulling resistor is now 460 ohm. Its left-half-plane zero near 200 MHz brings Q to 0.74 to 0.80 and the differential margin to 66 to 71 degrees over the corners. The zero is set by rppd and MIM, so it tracks R_F C_F.
