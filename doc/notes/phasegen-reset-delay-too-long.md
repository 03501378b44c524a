# Phase generator reset delay too long

## What failed

The first phase generator gave `t_reset` of 125 ns at tt, 155 ns at ss_cold, 181 ns at ss_hot and 126 ns at ff_hot in the phases bench. The ss_cold and ss_hot values are above the 150 ns bound.

## Cause

The delay resistor (six res_high_po segments of 0.35 by 105 um, about 630 kOhm) was sized from `RC·ln(1/(1 - Vth/vdd))` alone. That estimate left out the gate capacitance of the threshold inverter on the delay node and the slow pull-down of its long nfet, which add about a third to the delay.

## Fix

The segments were shortened to 77 um (about 460 kOhm). The phases bench now gives 93.6 ns at tt, 118.0 ns at ss_cold, 135.1 ns at ss_hot and 93.6 ns at ff_hot, and 85.7 ns at the ff, 1.62 V, 125 C crossing.

The smaller detector PMOS that followed moved the threshold. On the real switch load the phases bench gives 97.6 ns at tt, 109.7 ns at ss_cold, 144.7 ns at ss_hot and 102.4 ns at ff_hot.
