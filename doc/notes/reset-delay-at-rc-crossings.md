# Reset delay outside its window at the passive crossings

The own row `phases_t_reset` holds the delay from p1e rising to p2 falling between 80 and 150 ns, so that the reset brings `vout` within 50 mV of `vcm` at the slowest corner and still leaves the acquisition time.

## What failed

The first phase generator timed the reset with a res_high_po chain charging an 11 um MIM, read by an inverter whose threshold was skewed to offset the locked corners. It met the row at the four locked corners (97.6 to 144.7 ns), but `doc/crossings.md` (`make crossings` at commit aff044f) gave 68.7 ns with ss transistors, low R and C, 1.62 V and -40 C, and 171.9 ns with ff transistors, high R and C, 1.98 V and 125 C.

## Cause

The locked corners pair ss transistors with high R and C and ff transistors with low R and C, and the skewed threshold offset exactly that pairing. At the crossings the passives and the threshold move the same way. The passives alone took a ratio of 1.66 (74.6 and 123.6 ns at tt with R and C moved together) of the 1.88 that the window allows.

## Fix

The reset delay is now a ramp. A copy of the bench current charges a 6.4 um MIM from vss, and a comparator ends the reset when the ramp crosses `vcm`. Neither vdd, the resistor corner nor the transistor corner moves the threshold, which leaves the MIM's own spread (2.23 against 1.78 fF/um2, a ratio of 1.25 in area and about 1.31 with the plate's edge) and a few percent of current. Three details mattered.

- A single 2/2 um device copying the 20/2 um bias diode strayed by 40 % over the corners through its narrow-width threshold. The copy is ten units of the diode in series, which carry a tenth of its current and stay within a few percent of it.
- That chain has 3.4 pF of gate. On `vbn` it slowed the bias filter about fourfold, and a second chain feeding the comparator's tail kicked `vbn` each time the ramp reset, so the held output moved by 0.37 mV between 230 ns and 1.23 us of hold at ss_hot (held bench). The chain now hangs on the diode's own node `ibias`, ahead of the filter, and the comparator's tail has a local diode fed from the PMOS mirror. The held error at ss_hot is back at 0.104 mV.
- The comparator's sharp output, passed straight on, drove the acquire gate 0.13 V past vdd at ff_hot. A 4 um nfet slows the falling `delay_b`, a 0.42/1 um nfet slows the acquire NAND's fall, and a 2 um pfet holds `reset_done` against the NAND's edges.

The phase generator gains the ports `ibias` (since renamed `diode`, the bias diode's node) and `vcm`. Before the mending below, `signoff sim` of the phases bench gave 110.2 ns at tt, 124.5 ns at ss_cold, 124.2 ns at ss_hot, 99.3 ns at ff_hot, 97.8 ns at ss, low R and C, 1.62 V, -40 C and 125.6 ns at ff, high R and C, 1.98 V, 125 C. The phase generator's average supply current rises to 4.4 uA at tt, inside its 6 uA share, and reads 7.6 uA at ff_hot, where the row does not apply.

Two more faults of this change turned up in runs of the phases and function benches, and both are mended. Mismatch (30 seeds at ff, low R and C, 1.62 V, -40 C) spread the delay by 4.95 ns, which put mean minus 3 sigma at 79 ns, and the ramp charged on to the rail after crossing `vcm`, which put 1.99 V across the switch and the emptying nfet. The mirror devices are now 4/4 um and the comparator's pair and loads 4/1 and 2/1 um, which gave a sigma near 3 ns over 12 seeds at both ends of the window (90 to 132 ns). A PMOS gated by `reset_done` stops the ramp a few tens of millivolts above `vcm`. With the MIM at 6.4 um, `signoff sim` of the phases bench gives 106.2 ns at tt, 121.5 ns at ss_cold and 95.2 ns at ff_hot, and `doc/crossings.md` has the four crossings. Runs of the phases deck outside signoff gave 95 to 127 ns over the locked corners, the crossings, ff with low R and C at 1.62 V and -40 C, and fs with high R and C at 1.98 V and 125 C. The stop first sat next to the ramp, where it held vdd on its far side as the ramp emptied at the sampling instant (2.10 V across it at ss, 1.98 V, -40 C). It now sits next to the current source. The larger mirror adds about 0.4 pF on `pbias`, so the bias takes about 0.8 us after the bench current arrives before the first reset ends.
