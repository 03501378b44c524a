# Track phase margin near 60 degrees with 3 um NMOS units

With NMOS composites of 12/3 um units (m = 5) and Cc = 16 pF, the loop bench (benches/loop.sp, tt) gave 61.6 degrees in track and 64.1 degrees in hold. The NMOS mirror node carried 36 units of 36 um2 of gate, so its pole sat at 12.5 MHz against a track crossover of 10 to 11 MHz.

The fix is 6/1.5 um units, which cut the mirror node's gate area by four. The cost was about 1 dB of gain at `vout` = 0.5 V, which m = 7 (in place of 5) won back. In the signoff run of 2026-12-25 the loop bench gives at least 64.5 degrees in both phases at tt, ss_cold, ss_hot and ff_hot, worst at ff_hot in track.

The NMOS mirror pole stayed close to the crossover with these units. The note on the NMOS mirror pole below twice the crossover counts the attempts on it, of which this was the second.
