# Tester cable parked at 0 V pulls X below vss

## What failed

The cable bench (benches/cable.sp) runs the sequencer with `count` = 15 and a 100 pF tester cable that starts at 0 V, while `vout` holds 1.3 V. With the first mux, whose in0 path was a bare 100 um transmission gate, the held output at ff_hot moved 0.411 mV more over the 7.5 us stretch than in the next stretch, which meets the same cable precharged to `vout`. The own row `cable_held_change` allows 0.2 mV. As the cable joined, `vout` fell to 0.068 V and X to -0.260 V (`signoff sim signoff/crehold.toml cable --corner ff_hot`, extracted core, 2026-12-25). At ss_cold the same case moved the held output by 0.002 mV, although X fell to -0.271 V there too.

## Cause

At ff_hot the gate conducts at under 0.3 kOhm, so the 100 pF cable shares charge with the 18.5 pF at `vout` within nanoseconds, long before the OTA can answer with its 150 uA. X follows `vout` through Cs to below vss. S_rst's main device then has its gate at vss and its source at X, and at 125 C it conducts into X until the OTA has recharged the cable. At -40 C the same device stays off.

## Fix

A 2 kOhm res_high_po (0.69 by 4.2 um) now sits in the in0 path, between in0 and the gate. It holds the surge near what the OTA can supply, so `vout` falls to 0.587 V and X to 0.230 V at ff_hot. The gate grew from 100 to 160 um, so that the path at 0.9 V and ss_cold stays near its old resistance (10.5 kOhm against 12.4 kOhm) and a parked cable settles within the first stretch. With a 120 um gate the cable was still 0.23 mV from its static level at the end of the first stretch at 0.9 V and ss_cold, more than the 0.2 mV of settling that the row `cable_pin_error` allows for.

The cable bench at ss_cold and ff_hot, at 0.9 and 1.3 V (`signoff sim signoff/crehold.toml cable --corner ss_cold,ff_hot`, 2026-12-25), now gives these figures.

| Corner, level | X lowest (V) | held change (mV) | pin error (mV) | static drop (mV) | pin within 0.1 mV after |
|---|---|---|---|---|---|
| ss_cold, 0.9 V | 0.584 | 0.006 | 0.963 | 0.888 | 7.20 us |
| ss_cold, 1.3 V | 0.311 | 0.000 | 0.364 | 0.363 | 3.58 us |
| ff_hot, 0.9 V | 0.517 | 0.000 | 0.225 | 0.225 | 2.90 us |
| ff_hot, 1.3 V | 0.230 | 0.000 | 0.320 | 0.319 | 3.20 us |

The slowest settling is at 0.9 V and ss_cold, where a cable parked at 0 V needs 4.8 us to come within 1 mV of its static level and 7.2 us to come within 0.1 mV. A tester that parks its cable far from `vout` should therefore read droop and pedestal from the second stretched hold after the cable joins. The first stretch precharges the cable, and the sequencer leaves it at `vout` through the one track between stretches.

The mux rows stay met at all four corners. The resistor first sat on the pin side of the gate, where it raised the step on in0 as the mux opens above its limit (see the note "Test-pin mux kick with a series resistor").
