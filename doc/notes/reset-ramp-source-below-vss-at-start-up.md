# Reset ramp's source node below vss at start-up

Once the bias gained its power-down switch, the bench current reaches the bias diode only when `vdd` is high enough to turn that switch on, and the fixture's current source falls to zero as `ibias` nears its supply, as a chip's reference does. The function bench at tt then read 2.10 V from drain to source on the reset ramp's 4/4 um mirror device (`xmpsource`), 380 ns after `vdd` was final (`signoff sim signoff/crehold.toml function --corner tt --schematic`).

The reference chain of ten 20/2 um units takes about a microsecond to settle once its gate is up, so `pbias` fell from 1.5 V to 0.65 V during the first counted periods. The mirror was still off, the stop device was off with `charge` low, and the mirror's drain (`source`) floated. The falling gate pulled it to -0.30 V through the mirror's own gate capacitance. Waking from power-down gives the same descent of `pbias`.

A 0.42/0.15 um pfet gated by `p1e` now parks `source` at `vdd` in every hold, where the settled mirror holds it anyway, so the ramp starts each track from the same charge as before and `t_reset` is unchanged (104.7 ns at tt against 106.2 ns, phases bench). The function bench at tt reads 1.88 V.
