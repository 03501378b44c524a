# Test-pin mux on-resistance at ss_cold

## What failed

With 80 um devices in the in0 transmission gate, the mux bench at ss_cold measured 15.5 kOhm of on-resistance, above the 15 kOhm that lets the 10 pF pin settle a full-scale step to 1 mV in 1 us. Every other corner stayed below 300 Ohm.

## Cause

At 1.62 V and -40 C both devices of the gate are in weak inversion near 0.9 V. The nfet sees about 0.72 V of gate drive less its body-raised threshold, and the pfet's threshold rises with its n-well held at vdd. The resistance peaks there and nowhere else.

## Fix

Both devices were widened to 100 um. The mux bench at ss_cold now gives 12.4 kOhm. The capacitance of the disabled mux on in0 grew from about 100 fF to 124 fF, and the step on in0 as the mux opens stays below 3 mV at every corner.
