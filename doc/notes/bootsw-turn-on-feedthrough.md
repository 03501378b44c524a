# Edge feedthrough at bootsw turn-on

## What failed
The switch bench at ff_hot (1.98 V, 125 C) reads a largest stress of 2.020 V, against a limit of 1.98 V. At ff, 1.98 V and -40 C it reads 2.034 V. The worst device in every bootsw is the gate-on PMOS, on |VGS|. At ss_cold and ss_hot the same mechanism reads 1.68 V at a 1.62 V supply, so every corner has about 40 to 65 mV of excess over vdd. Only ff_hot and the fast crossing exceed 1.98 V.

## Cause
The rising edge of `on` (0.2 ns) couples the gate-on PMOS's gate above vdd through the overlap of its reset PMOS and its pull-down NMOS, just as both change state. At the same instant the main gate is coupled a few millivolts below vss. The excess lasts about 0.1 ns each cycle.

## Fix
None yet, so the row stays unmet at ff_hot. Candidates are a larger capacitance on the gate-on PMOS's gate against the overlap, a slower `on` edge from the phase generator's driver, or a rail-referenced clamp on that node. Any fix must keep the boost at or below 0.8 vdd and the S_rst resistance under 300 Ohm at ss_cold.
