.subckt vmps_coil a b vss

* OFF-CORE COIL
* The PDK has no inductor and the coil is never drawn, so a lumped model stands for it.
* The loss follows L for Q = 10 at 2.45 GHz and does not track corners. coil_l_scale and
* coil_pin_c are global parameters, set to their nominal values in vmps.spice and moved
* by the coil's own corners.
L1 a mid {3.3n*coil_l_scale} $ wL = 51 ohm, with the I-side shunt pole and the pins for 45 deg less the Q lead
R1 mid b {5.08*coil_l_scale}
C1 a b 50f $ self-capacitance, resonance near 12 GHz

* PINS
* Each pin reaches the coil through a pad with one ESD diode to each rail: 79 fF from the
* kit's minimal-ESD analog pad diodes at 0 V (tt), and about 50 fF of pad plate.
C2 a vss {coil_pin_c}
C3 b vss {coil_pin_c}
.ends
