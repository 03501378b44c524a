# Bootstrap boost above 0.8 vdd

## What failed
The first bootsw, with an 8 x 8 um Cboot and nothing else on the gate node, boosted the main gate to 0.86 vdd (1.55 V) in the switch bench at tt. The limit is 0.8 vdd at every corner.

## Cause
The boost is the stored vdd divided between Cboot and the gate node's capacitance. The gate node carried only about 20 fF of device and wire load, so Cboot kept most of vdd.

## Fix
A MIM capacitor from the gate to Cboot's bottom plate now sets the division. Because both plates of the divider move with terminal `a`, the boost does not fall as `a` rises, and a ratio of two MIMs holds over corners. With Cboot at 10 x 10 um and the divider at 3.8 x 3.8 um the boost is 0.76 to 0.78 vdd at tt, ss_cold, ss_hot and ff_hot.
