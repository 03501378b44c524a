# function_stress, attempt 2

Commits 3110b3a to cf7c21d. A 4 x 4 um MIM holds each floating middle node of the phase generator's series stacks (`trk_n` of the clock-gating NAND, `acq_n` of the acquire NAND, and `g1_n` and `g2_n` of the two gap gates). Neither node moves in normal use, so the capacitors cost no delay. The reset delay became a bench-current ramp at the same time, with its detector's edges slowed so as not to add new bumps.

| Run | Corner | stress_v | Worst device |
|---|---|---|---|
| function bench, signoff sim (schematic phase generator) | ff_hot | 2.037 V | the p1e pre-driver, its output `mb` 57 mV above vdd as `trk_b` rises at the sampling instant |
| function bench, signoff sim, vdd at 1.98 V | ss_cold | 2.080 V | S_rst's bootstrap cascode, with the p1e pre-driver next at 2.069 V |

Two further changes were tried and dropped. An 8 fF MIM on each driver's `m` and `mb` nodes moved the bump to the p2 gap gate (2.083 V at ff_hot). A slower bootstrap lift (0.42/0.3 um) raised S_rst's cascode to 2.100 V at ss, 1.98 V, -40 C.

The row stays unmet. Every remaining bump is a gate edge of 0.1 to 0.2 ns coupling into a node at a rail through the driving device's own overlap, 20 to 60 mV at ff whatever the width. Slower edges everywhere would be needed, and the phase gaps (at least 0.3 ns) and the sampling delay (at most 1.5 ns) leave little room for them.
