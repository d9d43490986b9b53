.subckt vmps_coil a b

* OFF-CORE COIL
* The PDK has no inductor and the coil is never drawn, so a plain L with its series loss
* models it. The loss is fixed at wL/10 for Q = 10 at 2.45 GHz and does not track corners.
L1 a mid 4.7n $ wL = 72 ohm, with the I-side shunt pole for 45 deg less the Q lead
R1 mid b 7.24
.ends
