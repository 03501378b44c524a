# Phase edges overstress oxides at ff

## What failed

The function bench at ff_hot (ff, 1.98 V, 125 C) read a largest stress of 2.089 V against the 1.98 V row, and 2.173 V at ff, 1.98 V, -40 C. The switch bench read 2.020 V at ff_hot and 2.034 V at the cold crossing. The worst devices were S_flip's gate-on reset PMOS, with `p2` 0.11 V below vss at its falling edge (14 mV after the fix), the middle node of the phase generator's acquire NAND at 0.1 to 0.2 V below vss, `delay_b` 67 to 113 mV below vss, and the gate-on PMOS of every bootsw, whose gate `pg` rose 40 mV above vdd at the `on` edge.

## Cause

The output stages of the phase generator (5/2 um) were sized for 170 fF per phase. The top level loads each phase with one bootsw input and 20 fF of wire, so the edges took 0.1 ns and drove the outputs past the rails. The phases bench hid this with its 170 fF loads, and it also hid that the non-overlap gaps fall to 0.27 ns at ff_hot on the real load, below the 0.3 ns row. Inside the generator, nodes held by one weak device were kicked past the rails by fast neighbouring edges: the NAND's middle node by the falling `p1e` on its upper device, and `delay_b` by the gate charge of the 4/1 um detector PMOS. In the bootsw, the rising `on` couples `pg` above vdd through the overlaps of its reset PMOS and pull-down NMOS.

## Fix

The output stages are 1.5/0.65 um, with the pre-driver and pass gate scaled to match and the keeper lengthened to 1 um so that the smaller pass gate still flips it at ss_cold. The p1e device of the acquire NAND now sits at vss. The detector PMOS is 1/0.25 um. The series PMOS on the sensed phase in each gap gate is 1 um, which widens the gaps. The phases bench now loads each pair with a real bootsw and 20 fF of wire. Each bootsw has a 1.5 um NMOS gated by `onb`, with drain and source on `pg`, which cancels the edge charge on `pg`.

The first phase generator was attempt 1 on the stress rows and these changes were attempt 2. No third attempt has been made, because the remaining bumps need slower edges throughout the phase generator, which the 1.5 ns sampling delay and the 3 ns gap budget leave little room for.

| Bench, corner | Attempt 1 | Attempt 2 |
|---|---|---|
| function, ff_hot: stress_v | 2.089 V | 2.046 V |
| function, ff 1.98 V -40 C: stress_v | 2.173 V | 2.150 V |
| switch, ff_hot: stress_v | 2.020 V | 2.004 V |
| switch, ff 1.98 V -40 C: stress_v | 2.034 V | 2.024 V |
| phases on the real load, ff_hot: gap_min_ns | 0.27 ns | 0.37 ns |

The rows stay unmet at ff_hot and at the cold crossing. What remains is mostly the Miller feedthrough of fast gate edges into inverter outputs that sit at a rail. That bump is about the device's own time constant (a few picoseconds) times the input slew, 20 to 60 mV at ff, whatever the width, so it only falls with much slower edges. In the function bench at ff_hot the worst devices are the acquire NAND's upper NMOS (2.046 V, its middle node 55 mV below vss as a track starts), the p1e pre-driver (2.037 V, its output above vdd) and the reset-done inverter (2.034 V). At the cold crossing they are the acquire-gate PMOS of the p2 gate (2.150 V, the node between its series PMOS kicked 0.1 V above vdd by `p1`) and the `acq` inverter (2.121 V). In the switch bench the worst device is the charge PMOS at turn-on (2.024 V at the cold crossing), because Cboot's bottom plate lifts before the gate-on PMOS has joined the gate to Cboot's top. The phases bench also shows the gating NAND's middle node 0.16 V below vss when `hold_req` rises in a stretched hold, which the function bench does not exercise.

A third attempt put a 4 x 4 um MIM on each floating middle node of the phase generator's stacks (`trk_n`, `acq_n`, `g1_n` and `g2_n`), which took the acquire NAND off the list and brought the function bench to 2.037 V at ff_hot, where the p1e pre-driver's output is now the worst node. At ss, 1.98 V, -40 C it reads 2.080 V, set by S_rst's bootstrap cascode. For the switch bench, a slower bottom-plate lift lowered the cold crossing to 2.016 V but raised the whole circuit's S_rst cascode to 2.100 V, so it was dropped. The three attempts of each row are recorded in doc/attempts, and both rows stay unmet with those figures.
