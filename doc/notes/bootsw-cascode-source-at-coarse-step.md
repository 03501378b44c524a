# Cascode source overstress at a coarse time step

## What failed
The function bench at ff_hot (ff, 1.98 V, 125 C), with its 1 ns maximum time step, read 2.70 V on |VGD| of S_in's gate pull-down. The node between the cascode and the pull-down rose to 2.66 V when S_in closed at about 2594 ns and stayed there through the track.

## Cause
The rise is an error of the time step, not of the circuit. With a 0.1 ns maximum step the same bench holds that node at 1.48 V just after turn-on, and it creeps to 1.62 V by the end of the track, which is vdd less a threshold plus the cascode's subthreshold leakage. A single switch held closed for 10 us at ff_hot settles at 1.77 V, because the boosted gate leaks down as the node leaks up. The node lies between two devices that are both off, so once a 1 ns step places it above the gate nothing pulls it back. The same step also reads 2.19 V on S_flip's gate-on PMOS, which the 0.1 ns run shows at 2.03 V.

## Fix
You need no change to the switch for this. Run the function bench with a maximum step of 0.1 ns before you trust its stress figures. A PMOS keeper that held the node at vdd while the switch is closed was tried and dropped, since it raised the pull-down's |VGD| to vdd and the boost from 0.759 to 0.776 vdd at ff_hot.
