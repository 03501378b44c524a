# Cboot bottom plate pulled below vss

## What failed
In the switch bench at ss_hot, the bottom plate of Cboot dipped to -0.116 V at turn-on and to -0.1 V at turn-off. The devices whose gate sat at `on` or `onb` then saw 1.74 V at a 1.62 V supply, which would be 2.1 V at ff_hot.

## Cause
At turn-on the bottom plate floats while Cboot shares its charge with the gate node, and the gate node's capacitance to ground drags the plate down. At turn-off the gate was pulled to vss while the gate-on PMOS still joined it to Cboot's top, so Cboot and the divider pulled the bottom plate down faster than its pull-down could hold it. The gate-on PMOS stayed on because its gate was pulled up only from Cboot's top.

## Fix
The gate now discharges through its cascode into the bottom plate, so gate and plate fall together. A PMOS gated by `on` resets the gate-on PMOS's gate to vdd at turn-off, and an NMOS gated by `on` lifts the bottom plate from `a` at turn-on. The worst dip fell below 10 mV.

A faster lift (2 um) with a slow pull-down of the gate-on PMOS's gate raised the bottom plate before the charge sharing, so Cboot's top rose above vdd while the gate was still low. That variant read 1.73 V at ss_hot and was dropped. The lift is 1 um.
