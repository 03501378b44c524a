# Phase driver nodes in a tall channel

The first drawing of the phase driver passed every phases row, but its extracted internal nodes `m` and `mb` carried 8.2 and 5.8 fF of wiring against the 2 fF each that the schematic had estimated. The skew between each phase and its complement at ss_cold rose from 0.146 ns on the schematic with wire estimates to 0.237 ns, against the 0.3 ns row. Once the channel was shortened (commit f5e4b41), the open function_stress row still read 2.055 V at ff_hot against 2.037 V on that schematic, set by xdrve's `mb` at 75 mV over vdd at the sampling instant. Both figures come from `signoff sim` of the phases and function benches on `signoff/crehold.toml` with the bias as a schematic, because the bias's layout predates its power-down devices.

The driver shared the logic band's 6.6 um channel, so every lane and gate bar of its six columns ran the full height. `m` and `mb` lay on tracks one apart with nothing between them, the keepers' gate bars ran beside their drains, and every 0.15 um device's gate bar overlapped its drain lane by 0.025 um. At the sampling instant `a` and `m` rise together, and each femtofarad from them onto `mb` adds to the Miller bump of the input inverter.

The driver's channel is now 4.1 um high, with its rails still in line with the band's. The columns run complement stage, pass gate, keepers, input inverter, true stage, `mb` takes the lowest track under a vdd shield, each keeper's gate bar runs up the far side of its device, and every gate jogs along its contact to its own lane before it turns into the channel. At commit 398c7cf the skew reads 0.191 ns at ss_cold and the stress row 2.046 V at ff_hot. The schematic without wire estimates reads 2.093 V there, because its edges are faster, and the open list carries the drawn figure.
