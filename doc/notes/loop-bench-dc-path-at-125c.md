# Loop bench lost its operating point at 125 C

The loop bench first gave X and the closed switches' boosted gates their DC level through 10 GOhm. At ss_hot the open S_rst leaks about 100 pA into X, which is 1 V across 10 GOhm, so `vout` railed at 1.62 V and X sat up to 0.7 V from vcm. The bench's own check (`loop.x_error_mv`, at most 10 mV) caught it.

The fix is 100 MOhm for every DC path, switched in only after the transient that charges the bootstrap capacitors. With Cs = 2 pF that path acts below 1 kHz, four decades under the crossover.
