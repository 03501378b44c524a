# switch_stress, attempt 2

Commit c0697ff, reverted by da4d6ba. At turn-on, Cboot's bottom plate rises before the gate-on PMOS has joined the gate to Cboot's top, so the top stands 2.04 V above the still-low gate. The lift device was slowed from 1/0.15 um to 0.42/0.3 um.

| Run | Corner | stress_v | Worst device |
|---|---|---|---|
| switch bench, signoff sim | ss_cold, vdd at 1.98 V | 2.016 V (from 2.039 V) | the gate-on and charge PMOS of S_flip and S_rst |
| switch bench, signoff sim | ff_hot | 2.004 V (unchanged) | S_in's gate 24 mV below vss, kicked through the main device as the bottom plate B steps |
| function bench, signoff sim | ss_cold, vdd at 1.98 V | 2.100 V (from 2.082 V) | S_rst's bootstrap cascode |

The change was dropped, because the whole circuit lost more than the switch bench gained. The ff_hot figure comes from the 10 um main device's overlap, which couples each step of B into the off gate, and a stiffer gate pull-down would lower the boost of every switch.
