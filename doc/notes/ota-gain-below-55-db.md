# OTA gain below 55 dB with the planned composites

The first OTA netlist used PMOS composites of m = 3 to 5 with 0.35 to 0.5 um units and NMOS composites of 1 um units, with Cc = 25 pF. The OTA bench (benches/ota.sp, with inputs at vcm and the output set by a level shift) gave 44.8 to 52 dB at `vout` = 1.3 V at ss_hot. The sizing table (`python -m sizing.table --document doc/sizing-table.md`) shows the same limit. No PMOS composite whose mirror pole reaches 4.5 times the crossover gives 55 dB, because the output composite has only 0.32 V across it at 125 C and its Early voltage stays at 14 to 26 V for 0.3 to 0.5 um units.

The fix is the fallback that the Crehold architecture names under Device sizing. The PMOS composites use m = 9 with 60/0.5 um units and carry the mirror pole near 13 MHz at ss_hot. A res_high_po resistor of about 800 Ohm in series with Cc puts a zero on that pole. The NMOS composites use 6/1.5 um units. With m = 5 for the NMOS composites the least gain at ss_hot was 54.5 dB, limited at `vout` = 0.5 V. With m = 7 it is 55.1 dB at ss_hot and 56.1 to 58.2 dB at the other corners, in the signoff run of 2026-12-25, and the held bench gives a gain error of 0.11 to 0.15 % against the 0.3 % limit. An m of 10 for the PMOS composites gave 55.7 dB but left 62.5 degrees of track margin at ff_hot.

The NMOS composites later became m = 11 with 4/1 um units to lift the NMOS mirror pole (see the note on the NMOS mirror pole below twice the crossover). They keep the same `(1 + m)·L`, and the least gain on the extracted core is 55.4 dB at ss_hot in the `signoff run signoff/crehold.toml` of 2026-12-25.
