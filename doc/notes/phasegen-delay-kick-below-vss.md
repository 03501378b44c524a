# Reset-delay detector driven below vss

The function bench at ff_hot with a 0.1 ns step showed the phase generator's `delay_b` node at -0.38 V when the track ended, so the inverter after it (xmsp) saw 2.36 V from gate to source. The delay capacitor was emptied by a 0.42/0.15 um nfet in a few nanoseconds, and the falling `delay` node coupled through the long nfet of the detector into `delay_b`, which only that weak device holds.

The fix lengthens the emptying nfet to 2 um, so the delay capacitor empties in tens of nanoseconds, well inside the 230 ns hold. `delay_b` then stays above -0.07 V and xmsp sees 2.05 V. The phases bench gives the same `t_reset` as before (119 ns at ss_cold, 95 ns at ff_hot, 136 ns at ss_hot). The remaining excess over 1.98 V at ff_hot comes from the phase outputs' edges and stays on the open list.

The detector PMOS is now 1/0.25 um, about the same W/L with a sixteenth of the gate charge of the former 4/1 um device. In the function bench at ff_hot `delay_b` stays above -41 mV, where it reached -67 mV before.
