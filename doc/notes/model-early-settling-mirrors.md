# Model settling 5 to 8 mV off 100 ns into the hold

The model bench (`signoff sim signoff/crehold.toml model`, commit 4aaf39b) agreed with the whole circuit within 0.03 to 0.08 mV at the end of the hold, but 100 ns into it the model was 8.1, 6.4, 5.0 and 7.5 mV away at tt, ss_cold, ss_hot and ff_hot, and 150 ns into it 0.29 mV away at ff_hot. The model's overshoot after slewing was half as large again as the transistors'.

A copy of the whole-circuit deck that saved the mirror nodes, and the pair's and each mirror output's current through zero-volt sources in the extracted OTA, showed where the model parted from the transistors:

| Part | Model before | Transistors |
|---|---|---|
| mirror pole against current | falls in proportion to the current, as in weak inversion | the NMOS diode is in strong inversion, so its transconductance falls as the square root of the current, and a turned-off side recovers about twice as fast |
| start of the hold | vout at vcm, Cc with it | S_rst's opening pulls vout's fast load 10 to 15 mV down, which Cc has not followed when S_flip closes, and S_in's opening pulls the floating B 0.1 to 0.2 V down before B joins vout |
| slewing current | the transfer's two ends shared equally by both sides | each side saturates at its own end (141 uA sourcing, 148 uA sinking at tt, vout = 1.3 V), so the model slewed the 1.3 V sample 1.5 to 3 % fast |
| NMOS mirror | one pole where n3 lags n2 by 45 degrees (30 MHz at tt) | n3's own pole is at 63 MHz (from a current into n3), and the PMOS output composite's inner node adds a lag of about 87 MHz, which scales with the composite's current |

Driven by the transistors' own currents (the pair's for the PMOS side, the PMOS output's for the NMOS diode), the split reproduces the NMOS output's current within 0.02 of the quiescent current at tt and ss_cold, where the single 30 MHz pole left it 0.1 behind, and the PMOS output's within about 0.05.

The fix takes each of these from the block decks. The transfer deck writes the gates of the PMOS and NMOS diodes beside the output current, so each mirror's pole follows its diode's transconductance at the present current. The reset switch deck reads vout, Cc's voltage and B as S_flip closes, and the model shares B's charge with vout's fast load. Each side saturates at its own end of the transfer. The OTA deck injects a current into n3 for the node's own pole and reads the composite's lag from the rest of the phase of n3 against n2. With all of them the model bench at commit fcc94d0 reads 0.55, 0.39, 1.31 and 1.19 mV 100 ns into the hold and at most 0.24 mV at 150 ns. The three changes are recorded, with their runs, as the attempts at `model_agreement_100`.

The tail node is left out. When X jumps up at the flip of a 0.5 V sample, the tail follows it by about 0.27 V, and the 0.35 pF there charges through the inn side's diode, so the transistors leave slewing up to 1.5 ns ahead of the model on that sample (model bench at commit fcc94d0). Adding the tail's charge, with the tail's voltage taken from the transfer sweep, made the model's slewing on that sample 7 % slower than the transistors', so it was left out.
