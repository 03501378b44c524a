# model_agreement_100, attempt 1

Each mirror's pole follows its diode's measured transconductance at the present current. The OTA's transfer deck now sweeps inn in 2 mV steps and writes the gate voltages of the inp side's PMOS diode (n1) and of the NMOS diode (n3) beside the output current. The model reads each diode's current from the output current, so the pole at any current is the pole at balance times gm(I)/gm(balance). Before, both poles fell in proportion to the current, as in weak inversion, with a floor at 5 %. The NMOS diode runs in strong inversion, where gm follows the square root of the current, so the NMOS mirror recovers from a turned-off side about twice as fast as the weak-inversion rule gave.

Model bench (`signoff sim signoff/crehold.toml model --corner CORNER`) on commit 58f2334 (runs at ce7ec91, which changes only the rows of `signoff/crehold.toml`). The figures are |model - transistors| of the held error, the larger of 1.3 V after 0.5 V and the reverse.

| Corner | at 100 ns (mV) | at 150 ns (mV) | at 229 ns (mV) |
|---|---|---|---|
| tt | 1.453 | 0.043 | 0.014 |
| ss_cold | 0.142 | 0.056 | 0.043 |
| ss_hot | 1.017 | 0.182 | 0.077 |
| ff_hot | 2.000 | 0.123 | 0.030 |

Before the change the same bench read 8.107, 6.368, 4.995 and 7.469 mV at 100 ns and 0.013, 0.140, 0.164 and 0.291 mV at 150 ns (model at commit 4aaf39b). The row misses by 0.0001 mV at ff_hot, on the 0.5 V sample after 1.3 V. The transistors leave slewing about 3 ns ahead of the model there, and the model's vout undershoots the final value by 2 mV more.
