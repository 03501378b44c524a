# Test-pin mux kick with a series resistor

## What failed

The first version of the current-limiting resistor in the mux's in0 path put 2 kOhm between the 120 um gate and the pin. The mux bench at ff_hot then gave a step of 5.03 mV on in0 as the mux opens, against the 5 mV of `mux_kick` (`signoff sim signoff/crehold.toml mux --corner ss_cold,ff_hot`, 2026-12-25).

## Cause

As the gate opens, its channel charge leaves through both terminals, and more of it through the side of lower impedance. With the resistor on the pin side, in0 was that side, so the wider gate's larger charge went mostly onto in0.

## Fix

The resistor now sits between in0 and the gate. The pin side is the low-impedance one, and the step on in0 fell to 1.54 mV at ff_hot with the 120 um gate. With the final 160 um gate the mux bench at all four corners (`signoff sim signoff/crehold.toml mux --corner tt,ss_cold,ss_hot,ff_hot`, 2026-12-25) gives these figures.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| mux_settle (ns) | at most 1000 | 345 | 376 | 381 | 330 |
| mux_settle_mid (ns) | at most 1000 | 280 | 501 | 308 | 269 |
| mux_ron (Ohm) | at most 15000 | 2610 | 10489 | 3079 | 2319 |
| mux_pin_error (mV) | at most 1.5 | 0.229 | 0.858 | 0.280 | 0.210 |
| mux_bbm_gap (ns) | at least 0.1 | 0.977 | 2.005 | 1.619 | 0.524 |
| mux_kick (mV) | at most 5 | 1.99 | 1.93 | 1.86 | 2.00 |
| mux_in0_capacitance (fF) | at most 270 | 190.5 | 204.1 | 210.2 | 175.2 |
