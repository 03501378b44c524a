# testmode_error_short, attempt 1

Commit 9a9743e. The design as first built put `vout` on the test pin in every stretch, and
with two-period stretches a 100 pF cable parked at 0 V was still drawing current from `vout`
when the hold ended: 14.51 mV at ss_hot and 12.23 mV at ss_cold against 14 mV (clean-clone CI
run at commit 4b0830a). The sequencer now connects the pin only in stretches of four periods
or more (`count` of 4 to 15). With `count` of 1 to 3 it still stretches the holds, but
`atest_en` stays low, so the cable never meets `vout` in a stretch too short for it to settle.

| Run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| testmode_error_short (mV), clean-clone CI run at commit 67f31dc | 4.766 | 3.623 | 3.958 | 6.24 |

The row is met at every corner. A tester that wants the pin uses `count` of 4 or more, which
`testmode_error` covers with the cable on the pin.
