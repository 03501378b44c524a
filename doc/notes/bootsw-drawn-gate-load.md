# Boost lost to the drawn gate node

## What failed

The first drawing of bootsw missed switch_ron_rst in `signoff run signoff/sampler.toml`. S_rst read 332 Ohm at ss_hot against at most 300 Ohm, where the schematic reads 263 Ohm, because the boost at ss_hot fell from 1.27 V to 1.21 V.

## Cause

Capacitance from the boosted gate g to a node that does not rise with it shares Cboot's charge. The extracted g carried 12 fF to other nets, where the schematic's estimate had been 3 fF. Most of it came from a gate column that ran through the device row to a second gate strap above it, a 4 um stub from the divider, and 1.6 fF that Magic adds between the divider's plates outside the MIM itself. Taking the capacitors of g out of the extracted netlist one net at a time gave back 1 Ohm (g to vdd) to 15 Ohm (g to the substrate). The capacitance from g to top cost nothing, because top is tied to g while the switch is closed.

## Fix

The devices on g sit together around one short column that stops at the g strap, the two devices gated by g take their contact from below, and the divider lies over the straps beside that strap. The main switch is four single fingers mirrored in pairs, so one gate bar serves all four. The g strap runs between mid and top, which rise with g. S_rst now reads 299.9 Ohm at ss_hot (`signoff run signoff/sampler.toml`, commit 8e09313).

The margin is under 1 Ohm. What is left on g is mostly the divider's own plates and the devices, so a wider margin needs a smaller divider, a change to the schematic's sizes. Note that the extraction that signoff runs is C only. The switch bench on an RC extraction of the same layout reads 328 Ohm at ss_hot, from the resistance of the stripes, vias and straps (`signoff sim` with `parasitics = "rc"` on both cells in a copy of `signoff/sampler.toml`, commit 8e09313, outside sign-off).
