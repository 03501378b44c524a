# NMOS mirror pole below twice the crossover

The own row `ota_pole_nmos` holds the NMOS mirror pole (node n3) to at least twice the OTA's unity-feedback crossover at every corner. The node carries the gates of all six NMOS composites, so the pole falls with the composites' gate area, while the gain at `vout` = 0.5 V needs their Early voltage, about `(1 + m)` times a unit's.

| Attempt | NMOS composite | Worst ratio | Run |
|---|---|---|---|
| 1 | m = 5, 12/3 um units | pole 12.5 MHz against a 10 to 11 MHz crossover, 61.6 degrees in track | loop bench at tt, first circuit |
| 2 | m = 7, 6/1.5 um units | 1.82 at ss_cold (1.86 once the OTA was drawn) | `signoff run` of 2026-12-25 on the schematic with wire estimates; `signoff sim signoff/crehold.toml ota` on the first extracted OTA |
| 3 | m = 11, 4/1 um units | 2.09 at ss_cold, met | `signoff sim signoff/crehold.toml ota` on the extracted OTA |

The third attempt keeps `(1 + m)·L` at 12 um, so the Early voltage and the gain hold (55.4 dB at ss_hot against 55.1 dB before), while the gate area of a composite falls from 72 to 48 um2. The mirror row grew by 7 um and the mid nodes of the composites moved from metal3 tracks over the row to metal2 tracks under it, because the 4 um units leave no room for eight wiring levels over the diffusion.
