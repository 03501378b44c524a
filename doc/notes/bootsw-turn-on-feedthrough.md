# Edge feedthrough at bootsw turn-on

## What failed
The switch bench at ff_hot (1.98 V, 125 C) reads a largest stress of 2.020 V, against a limit of 1.98 V. At ff, 1.98 V and -40 C it reads 2.034 V. The worst device in every bootsw is the gate-on PMOS, on |VGS|. At ss_cold and ss_hot the same mechanism reads 1.68 V at a 1.62 V supply, so every corner has about 40 to 65 mV of excess over vdd. Only ff_hot and the fast crossing exceed 1.98 V.

## Cause
The rising edge of `on` (0.2 ns) couples the gate-on PMOS's gate above vdd through the overlap of its reset PMOS and its pull-down NMOS, just as both change state. At the same instant the main gate is coupled a few millivolts below vss. The excess lasts about 0.1 ns each cycle.

## Fix
An NMOS of 1.5 um gated by `onb`, with drain and source both on the gate-on PMOS's gate, injects the opposite edge charge and cancels the overlap of the reset PMOS and pull-down. The gate-on PMOS then reads 1.980 V in the switch bench at ff_hot, and the bench's largest stress falls to 2.004 V at ff_hot and 2.024 V at ff, 1.98 V, -40 C. The row stays unmet there, now on the charge PMOS at turn-on, as the note on phase edges overstressing oxides at ff describes. The boost is 0.756 vdd at ff_hot and 0.777 vdd at ss_cold, and S_rst reads 192 Ohm at ss_cold.
