# model_agreement_100, attempt 3

Two changes on top of attempt 2. Each side of the OTA now saturates at its own end of the transfer: the PMOS side at the sourcing end and the NMOS side at the sinking end (141 and 148 uA at tt with vout at 1.3 V), with both carrying the same current at balance. Before, the two ends were shared equally, which slewed the 1.3 V sample 1.5 to 3 % fast and the 0.5 V sample 1 to 5 % slow. The NMOS mirror's single pole, where n3 lags n2 by 45 degrees, is split into the n3 node's own pole and a lag of the PMOS output composites. The OTA deck injects a current into n3 for the node (63 MHz at tt against 30 MHz before), and reads the composite's lag from the rest of the 45 degrees (87 MHz at tt). The composite's lag sits on both PMOS outputs and scales with their transconductance, as the mirror poles do. The excess pole, which still gives the model the OTA deck's margin, moves from 126 to 224 MHz up to 326 MHz to 2.04 GHz.

Model bench (`signoff sim signoff/crehold.toml model --corner CORNER`) on commit fcc94d0. The figures are |model - transistors| of the held error, the larger of 1.3 V after 0.5 V and the reverse.

| Corner | at 100 ns (mV) | at 150 ns (mV) | at 229 ns (mV) |
|---|---|---|---|
| tt | 0.551 | 0.043 | 0.015 |
| ss_cold | 0.394 | 0.154 | 0.047 |
| ss_hot | 1.310 | 0.235 | 0.087 |
| ff_hot | 1.192 | 0.029 | 0.029 |

The row is met at every corner, and so is `model_agreement_150`. The model's settling to 0.3 mV reads 130.9, 171.9, 189.8 and 129.0 ns at tt, ss_cold, ss_hot and ff_hot, within 4.3 ns of the settle bench's 127.2, 168.8, 190.3 and 133.3 ns in the datasheet's run, where the model of commit 4aaf39b read 156.8 ns at ff_hot. What is left is mostly timing. The transistors leave slewing on the 0.5 V sample up to 1.5 ns ahead of the model, and on the 1.3 V sample up to 1.1 ns behind it (see the note on model settling 100 ns into the hold).
