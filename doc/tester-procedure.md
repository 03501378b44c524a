# Reading droop and pedestal on the test pin

In test mode the sequencer `crehold_seq` stretches holds by `count` clock periods and puts
the held output on `atest` only inside each stretch. You read two figures there: the
pedestal, the held value minus the input, and the droop, the change of the held value over
the stretch. Both are differences of pin readings, so the static drop of the test mux into
the tester's 10 MOhm appears in the pedestal only and cancels from the droop.

## Tester connection

The figures below come from the cable, droop, offset and mux benches of the clean-clone CI
run at commit 67f31dc (`signoff run signoff/crehold.toml`, every drawn block extracted),
unless a row names another source.

| Item | Value |
|---|---|
| Cable and tester input | at most 100 pF in parallel with at least 10 MOhm |
| Static drop from `vout` to the pin into 10 MOhm | 1.10 mV at 0.9 V at ss_cold, 0.23 to 0.36 mV elsewhere |
| Pin time constant with 110 pF (`mux_ron` times the cable and the tester) | about 1.3 us at ss_cold, 0.26 to 0.34 us at the other corners |
| Pin within 1 mV of its final level, cable parked at 0 V | 6.1 us at 0.9 V at ss_cold, 2.2 to 2.8 us elsewhere |
| Pin within 0.1 mV, cable parked at 0 V | 7.5 us at 0.9 V at ss_cold, 2.9 to 3.6 us elsewhere |

A cable parked at 0 V does not disturb the held sample. The mux limits the current into the
cable to what the OTA can supply, and with a 100 pF cable at 0 V meeting a 0.9 or 1.3 V hold
the held value moves by at most 0.025 mV (row `cable_held_change`). That is the only
parking that the cable bench runs. A cable parked near vdd at 125 C does move the held value
of the first stretch: it lifts `vout` while it discharges, X follows through Cs, and X loses
charge to leakage at that temperature. The cable also needs most of one 7.5 us stretch to
reach the held level at ss_cold, so the first stretch after the cable joins is only a
precharge, and its readings are discarded. Use long stretches.

## Procedure

1. Hold `test_en` low and set `bias_sel` low and `count` to 15. Apply the input level that
   you want to test (0.5, 0.9 or 1.3 V) to `vin` and keep it steady.
2. Raise `test_en`. At the next falling clock edge the sequencer raises `hold_req`, and every
   hold from then on lasts 230 ns plus 15 periods (7.73 us), with one normal 270 ns track
   between stretches. `atest_en` rises 230 ns into each stretch, at the rising edge that would
   have started a track, and falls at the rising edge that ends the stretch.
3. Discard the first stretch. It charges the cable to the held level, and a cable parked near
   vdd at 125 C moves its held value.
4. In the second stretch, read the pin 1 us after `atest_en` rises (`V1`) and again just
   before the stretch ends (`V2`), 6.5 us later. Between stretches the mux is open, so the
   cable starts the second stretch within the droop of the held level and settles within a
   few time constants.
5. The pedestal is `V1` minus the input. The droop over 7.5 us is `(V2 - V1)` times 7.5/6.5.
   Average over several stretches at the same level to lower the noise.
6. To read the bias, raise `bias_sel`. At the next rising edge `atest_sel` selects the bias
   replica and `atest_en` follows `test_en`. The pin shows a copy of the bias diode, never
   `vbn` itself, so the cable moves neither the OTA's tail nor the reset delay. The replica
   runs on a tenth of the bench current, about 1 uA, so it charges a 100 pF cable parked below
   it by only about 10 mV a microsecond. A cable parked above it discharges through the
   diode, fast at first and then with the diode's small transconductance. Park the cable near
   0.7 V, just above the replica, before you select it, and read the pin once it has stopped
   moving.
7. Lower `test_en` to leave test mode. A stretch in progress ends at the next falling clock
   edge, where `hold_req` falls, and the hold ends at the rising edge after it. `atest_en`
   falls at that rising edge, inside the reset, so the next normal sample is not disturbed.

The sequencer connects `vout` to the pin only in stretches of four periods or more (`count` of
4 to 15), because a 100 pF cable parked far from `vout` needs about 2 us on the pin. With
`count` of 1 to 3 the holds are stretched and the pin stays off.

If your tester cannot discard a stretch, park the cable at 0 V before `test_en` rises, the
parking that the cable bench runs. The held value then stays put, and the pin ends the first
stretch within 1.45 mV of `vout` (row `cable_pin_error`), but `V1` of that stretch is not
settled.

## Figures to expect

| Figure | Expected | Source |
|---|---|---|
| Pedestal (held output minus input), mean plus and minus 3 sigma over mismatch | 2.9 to 5.6 mV | offset bench, 30 mismatch samples at ss_cold, ss_hot and ff_hot (`doc/mismatch.md`, commit f558ef4) |
| Pedestal spread, 3 sigma | about 0.19 mV | offset bench at tt, 30 samples |
| Droop over 7.5 us at 125 C | 0.39 mV (ss_hot) to 0.50 mV (ff_hot), at most 2 mV | droop bench through the sequencer |
| Current into X at 125 C | 103 to 133 pA | droop bench |
| Bias replica on the pin | 0.551 V (ff_hot) to 0.673 V (ss_cold), 5.0 to 12.7 mV below the bias diode | mux bench |

A droop well above these figures points to leakage into X, and a pedestal outside its range to
the reset switch or its phase edge.
