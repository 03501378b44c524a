# Reset delay outside its window at the passive crossings

The own row `phases_t_reset` holds the delay from p1e rising to p2 falling between 80 and 150 ns, so that the reset brings `vout` within 50 mV of `vcm` at the slowest corner and still leaves the acquisition time. It is met at the four locked corners (97.6 ns at tt, 109.7 ns at ss_cold, 144.7 ns at ss_hot and 102.4 ns at ff_hot).

## What failed

In `doc/crossings.md` (`make crossings` of 2026-12-25) the phases bench gives 68.7 ns with ss transistors, low R and C, 1.62 V and -40 C, and 171.9 ns with ff transistors, high R and C, 1.98 V and 125 C. The function bench still meets its row at both (4.27 and 4.90 mV), and the hold settling reads 114 and 191 ns.

## Cause

The delay is a res_high_po chain charging a MIM, read by an inverter whose threshold was skewed to offset the locked corners, which pair ss transistors with high R and C and ff transistors with low R and C. At the crossings the passives and the threshold move the same way. The passives alone leave too little room. At tt, `signoff sim` of the phases bench on a configuration with R and C moved together gave 74.6 ns (low) and 123.6 ns (high), a ratio of 1.66 against the 1.88 that the 80 to 150 ns window allows, and -40 C and 125 C gave 85.5 and 123.3 ns.

## Fix

Not fixed yet, and the row stays open in `signoff/pending` with these figures. With the passives taking 1.66, an RC delay leaves a ratio of 1.13 for transistors, supply and temperature, against 1.44 for temperature alone at tt. One res_high_po segment rises only 9 % from -40 to 125 C (an ngspice operating point at tt), so most of the temperature ratio comes from the skewed detector, and a balanced detector would still leave the passives and the resistor's drift at about 1.81. The next attempt replaces the resistor with a current taken from the bench's bias current, which does not follow the passive corner, charging the MIM to a threshold that follows vdd. That stage needs a bias port on the phase generator.
