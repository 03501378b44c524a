# Reset-switch pedestal low with ideal phase edges

The first reset-switch deck drove S_rst with ideal 0.2 ns edges, held B through a resistor and kept vout at vcm before the track. It predicted 7.69 fC into X at tt, a pedestal of 3.84 mV, where the whole circuit shows about 4.17 mV. A copy of the flip-around network with the same ideal phases reproduced the deck, and the same copy driven by the phase generator reproduced the whole circuit, so the difference lay in the drive.

Most of the charge does not come from S_rst's channel. As the switch opens, onb pulls the bootstrap capacitor's bottom plate to vss while the follower device still ties it to vout, and that current pulls vout and X down together by about 17 mV before the main device turns off. How much of it X keeps depends on the shape and skew of p1e and p1eb at the bootsw's input, which the phase generator's drivers set, and on the boost, which depends on where vout stood when S_rst closed.

The deck now takes S_rst's phases from the phase generator, starts vout at the previous sample so that the boost follows the same history, and lets the real S_in open 0.6 ns after S_rst as in the circuit. X then drifts with B in the charge window, and the charge that moved through S_rst's own open capacitance (7 fF, from the resistance deck) is returned to the sum. The pedestal now comes within 0.06 mV of the whole circuit at tt and the end-of-hold agreement is at most 0.08 mV at the four corners.
