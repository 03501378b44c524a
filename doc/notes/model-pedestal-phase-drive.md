# Reset-switch pedestal low with ideal phase edges

The first reset-switch deck drove S_rst with ideal 0.2 ns edges, held B through a resistor and kept vout at vcm before the track. At tt it predicted 7.69 fC into X, a pedestal of 3.84 mV, where the whole circuit shows about 4.17 mV. A copy of the flip-around network with the same ideal phases reproduced the deck, and the same copy driven by the phase generator reproduced the whole circuit, so the difference lay in the drive.

Most of the charge does not come from S_rst's channel. As the switch opens, onb pulls the bootstrap capacitor's bottom plate to vss while the follower device still ties it to vout, and that current pulls vout and X down together by about 17 mV before the main device turns off. How much of it X keeps depends on the shape and skew of p1e and p1eb at the bootsw's input, which the phase generator's drivers set, and on the boost, which depends on where vout stood when S_rst closed.

The deck now takes S_rst's phases from the phase generator, starts vout at the previous sample so that the boost follows the same history, and lets the real S_in open 0.6 ns after S_rst as in the circuit. X then drifts with B in the charge window, and the charge that moved through S_rst's own open capacitance (7 fF, from the resistance deck) is returned to the sum. In the model bench (`signoff sim signoff/crehold.toml model` at each corner, 2026-12-25) the held error at the end of the hold now agrees with the whole circuit within 0.021 to 0.053 mV, against 0.093 to 0.142 mV before, and the model still reads low at every corner by that amount.
