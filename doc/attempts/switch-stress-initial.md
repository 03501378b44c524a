# switch_stress, the design as first built

This record measures the design of commit e4ec8f0 and changes nothing, so it is not counted as an attempt. The first bootstrapped switch had no balancing device on the gate-on PMOS's gate `pg`.

| Run | Corner | stress_v | Worst device |
|---|---|---|---|
| switch bench, signoff sim | ff_hot | 2.020 V | the gate-on PMOS, `pg` 40 mV above vdd at the `on` edge |
| switch bench, signoff sim | ff, 1.98 V, -40 C | 2.034 V | |
