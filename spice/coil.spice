* ============================================================================
* coil.spice: lumped model of the 3.5 nH tank coil
* ============================================================================

* The PDK has no inductor model, so each tank coil is this subcircuit. Q is 10
* at the carrier (1963.66 MHz), where wL = 43.18 ohm.

.subckt coil a b
l1 a mid 3.5n    ; parallel loss Q*wL = 436 ohm, 9x the 50 ohm load a side (0.9 dB)
r1 mid b 4.318   ; wL/Q at 1963.66 MHz
c1 a b 50f       ; winding and underpass capacitance, self-resonance 12.0 GHz, Q 9.7 at the pins
.ends coil
