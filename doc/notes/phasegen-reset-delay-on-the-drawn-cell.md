# Reset delay on the drawn phase generator

The extracted phase generator gives a reset delay (`phases_t_reset`) of 102 to 135 ns over the four corners, where its schematic without wire estimates gives 90 to 117 ns and the schematic with the former estimates gave 92 to 121 ns. The figures come from `signoff sim signoff/crehold.toml phases` at each corner at commit 398c7cf, with the bias as a schematic.

The ramp node `delay` extracts at 12.7 fF of wiring against the 2 fF once estimated. Much of it belongs to the MIM's own top plate, since the 4 um MIMs' nodes extract at 3 to 3.5 fF to vss with hardly any wire on them. The rest is the delay band's track from the switch and the comparator to the MIM, its metal4 riser, and 3 fF of coupling to `c1`, `ctail` and `trk_b` beside it. The ramp charges about 90 fF, so the delay grows by about 12 %.

The row is met at every corner with 15 ns to spare at ss_cold, and the delay stays near the middle of the 80 to 150 ns window, so the MIM was left at 6.4 um. The crossings and mismatch figures in the design documents were taken on the schematic and have not been rerun on the drawn cell.
