# function_stress, the design as first built

This record measures the design of commit e4ec8f0 and changes nothing, so it is not counted as an attempt. The first phase generator drove each phase with 5/2 um output stages sized for 170 fF, against the real load of one bootsw input and 20 fF of wire.

| Run | Corner | stress_v | Worst device |
|---|---|---|---|
| function bench, signoff sim | ff_hot | 2.089 V | S_flip's gate-on reset PMOS, with p2 0.11 V below vss at its falling edge |
| function bench, signoff sim | ff, 1.98 V, -40 C | 2.173 V | the acquire NAND's middle node 0.1 to 0.2 V below vss |

The edges took 0.1 ns on the light load and drove the outputs past the rails. See the note on phase edges overstressing oxides at ff.
