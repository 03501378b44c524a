# pfet slope factor in moderate inversion

The kit's pfet_01v8 does not follow one charge-based curve from weak to moderate inversion. Its gm/ID peaks below `if` = 0.01 at a value that gives n = 1.26 to 1.31 at tt, then falls to a shoulder near 0.58 of that peak for `if` from 0.1 to 3. A slope factor taken from the weak-inversion plateau therefore overstates the pfet's gm/ID at `if` = 1 by about 40 %. The nfet_01v8 shows the same effect at about 8 %.

The characterisation (`python -m sizing.characterise`, every corner) therefore fits n over `if` from 0.1 to 30, where the OTA's devices operate, and takes IS where gm·n·UT/ID = 0.5 (`if` = 8). The fitted pfet n is 1.9 to 2.1 at tt and ss_cold and 1.7 to 1.85 at 125 C. The largest deviation of the fitted curve from the kit over that range is 8 to 15 %, and `build/sizing/ekv.json` keeps both values of n.
