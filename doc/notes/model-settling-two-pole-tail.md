# Two-pole hold settling missed the slow tail at ss_hot

The model first settled the hold step as the Crehold architecture describes it in its section Model: slewing at the tail-limited current into the load until the error is SR/wc, then the second-order response of a two-pole loop with the hold loop's crossover and phase margin. At the end of the hold that agreed with the transistors within 0.14 mV at every corner, but 150 ns into the hold at ss_hot it was 1.31 mV away, and it predicted 80 to 126 ns of settling where the settling bench reads up to 190 ns (model bench at the four corners, 2026-12-25).

The hold loop is not a two-pole loop. Its 69 to 79 degrees of margin come from the Rz zero (8.6 MHz at ss_hot) sitting on the PMOS mirror pole (12.6 MHz), not from a second pole far above the crossover. A two-pole loop with that margin is overdamped, with its slower closed-loop pole at 1.4 times the crossover, while the real loop leaves a closed-loop pole near 0.7 times the crossover. That pole is the tail of about 1 mV that the transistors still show 150 ns into the hold.

The fix is a small large-signal model of the OTA in the hold loop, every part of it from the OTA deck. The OTA's DC output current against its input sets the slewing current and the small-signal Gm. Half of it reaches vout through the PMOS mirror pole and half through the PMOS and NMOS mirror poles, each pole following its diode's current as in weak inversion, so that a side that the pair turned off recovers slowly. vout carries its fast load in parallel with Cc in series with Rz, both taken from the output admittance and the phase of the Rz node. One excess pole, placed so that the model's loop has the OTA deck's phase margin, stands for the remaining phase lag, and the model's crossover then lands within 2 % of the measured one. With fixed mirror poles the tail was still 0.50 mV off at ss_hot. The current-dependent poles brought it to 0.13 mV, and the model's settling time to 188 ns there, beside the 190 ns of the settling bench.

The weak-inversion rule for the mirror poles was later replaced by each diode's measured transconductance, because it left the model 5 to 8 mV away from the transistors 100 ns into the hold (see the note "Model settling 5 to 8 mV off 100 ns into the hold").
