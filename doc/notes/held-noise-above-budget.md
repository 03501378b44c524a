# Held noise estimate above its budget

The model's held-noise estimate is 115 to 143 uV rms over the corners (model bench), under the specification's stretch limit of 150 uV but above the 80 uV that the Crehold architecture budgets in its section Budgets. The budget counted about 60 uV from the OTA. The OTA deck's input-referred density is about 20 nV/rtHz across the loop bandwidth, and integrated through the closed track and hold loops it gives 69 to 84 uV on X in track and 75 to 93 uV in hold, each reaching vout divided by beta.

The OTA's white noise sets it, so the options are a lower bandwidth, which the hold settling cannot spare, or more pair current. Nothing has been changed, because the row is a stretch row and the estimate has no periodic noise analysis behind it. The res_high_po Rz is counted: the OTA deck checks that a res_high_po makes its 4kTR in `.noise` (the ratio reads 1.000), and the deck runs on the SPARSE solver, not KLU.
