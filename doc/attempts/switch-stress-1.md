# switch_stress, attempt 1

Commit 75035af. A 1.5 um NMOS gated by `onb`, with drain and source on `pg`, cancels the edge charge that the reset PMOS and pull-down NMOS couple onto `pg` at turn-on.

| Run | Corner | stress_v | Worst device |
|---|---|---|---|
| switch bench, signoff run | ff_hot | 2.004 V | |
| switch bench, make crossings at commit aff044f | ss, R and C high, 1.98 V, -40 C | 2.039 V | the charge PMOS at turn-on |
| switch bench, make crossings at commit aff044f | ff, R and C high, 1.98 V, 125 C | 2.003 V | |
