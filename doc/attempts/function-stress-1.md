# function_stress, attempt 1

Commit 75035af. The output stages became 1.5/0.65 um with the pre-driver and pass gate scaled to match, the keeper 1 um long, the p1e device of the acquire NAND at vss, a 1/0.25 um detector PMOS, 1 um series PMOS in the gap gates, and a 1.5 um balancing NMOS on each bootsw's pg.

| Run | Corner | stress_v | Worst device |
|---|---|---|---|
| function bench, signoff run (extracted core) | ff_hot | 2.046 V | the acquire NAND's upper NMOS, its middle node 55 mV below vss as a track starts |
| function bench, make crossings at commit aff044f | ss, R and C high, 1.98 V, -40 C | 2.083 V | |
| function bench, make crossings at commit aff044f | ff, R and C high, 1.98 V, 125 C | 2.046 V | |

What remained was mostly the Miller feedthrough of fast gate edges into inverter outputs that sit at a rail.
