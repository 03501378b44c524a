# Interleaved gate contacts on the mux's pass fingers

The first drawing of the test-pin mux broke most of the contact and metal1 spacing rules along both rows of pass fingers (mcon.2, li.3, met1.2, poly.5, licon.14 and licon.9 in Magic, with licon.4, ct.2 and m1.2 in KLayout), and LVS found more transistors and nets than the schematic, with `y`, `vdd` and `vss` on device terminals that are not theirs.

The in0 and in1 gates are drawn as rows of 5 um fingers, 0.15 um long. For a multi-finger device shorter than 0.26 um, Magic's generator puts the gate contacts of alternate fingers on opposite sides, whatever `topc` and `botc` ask for, and it spaces the fingers 0.48 um apart instead of the 0.44 um (length plus 0.29 um) that a single finger's stripes have. The rails stood 0.6 um off the fingers, as in the logic rows, and landed on the far-side contacts, and the gate bars, placed on the 0.44 um pitch, crossed the stripes.

The `finger_row` procedure in the shared drawing procedures now reads the pitch from the device's gate area and draws a gate bar on both sides of the row, joined by a metal1 strap beside the row that also carries the gate into the channel. The pass band's rails stand 1.1 um off the fingers. Both decks are clean and LVS matches in `signoff run signoff/blocks.toml` at commit 8f0f62c.
