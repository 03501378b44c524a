# Test-pin mux mid-range settling never reached 1 mV

## What failed

The first mid-range settling measure in the mux bench looked for the pin within 1 mV of the 0.9 V source. At ss_cold it found no crossing, and the run was voided.

## Cause

The tester's 10 MOhm draws 90 nA through the gate's 12.4 kOhm at 0.9 V, so the pin rests 0.98 mV below in0, and 1.07 mV below the source after the 1 kOhm drive. The pin had settled, but to a level just outside the 1 mV window.

## Fix

The bench now times settling against the pin's own final level (`settle_mid_ns`) and prints the static drop from in0 to the pin as `pin_error_mv`, with its own row. At ss_cold the pin settles in 494 ns and the drop is 0.98 mV.
