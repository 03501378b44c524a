# Delayed release of Cboot's bottom plate

## What failed
Driving the bottom-plate pull-down from a slow inverter on `on` (0.42/1 um PMOS, 0.42/2 um NMOS), to hold the plate at vss during the charge sharing, raised the largest stress to 2.30 V at ss_cold and 2.65 V at ff_hot in the switch bench.

## Cause
While the slow inverter still held the pull-down on, the bottom plate rose with `a` and coupled the weakly held inverter output up to the PMOS well diode, about 0.6 V above vdd. The boost also rose to 0.81 vdd at ss_cold.

## Fix
The inverter was removed and the pull-down is gated by `onb` again. A delayed release needs a driven node, not a weak inverter, and is left for later work.
