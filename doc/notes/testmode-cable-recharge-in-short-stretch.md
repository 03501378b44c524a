# Test-mode error with a cable that has not settled

## What failed

The first testmode bench on the sequencer stretched each hold by two periods (`count` = 2), so the 100 pF cable met `vout` for 1 us. Once the mux carried its 2 kOhm series resistor, the largest held error reached 14.99 mV at ss_hot and 14.24 mV at ff_hot against the 14 mV of `testmode_error`, and 11.68 mV at tt and 13.46 mV at ss_cold (`signoff sim signoff/crehold.toml testmode --corner tt,ss_cold,ss_hot,ff_hot`, 2026-12-25). Normal samples in the same runs stayed at 2.7 to 5.4 mV.

## Cause

While current still flows into the cable, the hold loop's output resistance turns it into an error on `vout`. At the end of the 1 us window the pin was still 23 to 77 mV from `vout`, and the held output was off by about 0.3 of that, which puts the loop's output resistance near 1.3 kOhm at ss_hot. The series resistor raised the cable's time constant at tt, ss_hot and ff_hot from about 0.15 to 0.37 us. Near 0.9 V at ss_cold the gate alone gives about 1.5 us. Nothing is lost from Cs, and the error fades as the cable settles.

## Fix

Not fixed in the circuit. The case with `count` = 2 stays in the testmode bench as the row `testmode_error_short`, which reads 14.51 mV at ss_hot and 9.44 mV at ff_hot (`signoff sim`, 2026-12-25) and stands in `signoff/pending`. The row `testmode_error` stretches each hold by four periods (`count` = 4), so the cable meets `vout` for 2 us, and it holds one stretched sample at 0.9 V, where the mux conducts least. The largest held error is 4.57 mV at tt, 4.34 mV at ss_cold, 4.02 mV at ss_hot and 5.91 mV at ff_hot, against 2.7 to 5.2 mV for the normal samples before and after test mode in the same runs. A tester that reads the held value must likewise wait for its cable, which the cable bench times at 2.2 to 4.8 us to 1 mV after a cable parked at 0 V joins.
