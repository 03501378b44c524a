# Hold step too slow at ss_hot with Cc = 25 pF

With Cc = 25 pF the settling bench (benches/settle.sp, ss_hot) left 1.46 mV of error at the end of the 230 ns hold for a 0.4 V step from vcm, against the value 1 us later. The crossover was 7.7 MHz with a feedback factor of one, and the upward step slewed for about 70 ns at 150 uA into 27 pF. The pair's gm/ID falls to about 17 /V at 125 C, so the crossover at ss_hot was below the 8 MHz that the settling budget of the Crehold architecture assumes.

The fix is Cc = 16 pF with Rz unchanged at about 800 Ohm. In the signoff run of 2026-12-25 the settling bench reaches 0.3 mV in 172 ns at ss_hot and 157 ns at ss_cold. A larger Rz (1250 Ohm) with the same Cc moved the zero below the mirror poles and left a slow doublet that took the settling time back to 228 ns.
