# model_agreement_100, attempt 2

The hold settling starts from where vout, Cc and B stand as S_flip closes, instead of from vout at vcm with the final value taken as exact. The reset switch deck reads the three at the flip (B once S_in has opened), and the model shares B's charge (Cs in series with X, and B's own 33 to 35 fF) with vout's fast load at once, while Cc keeps its voltage behind Rz. At tt, S_rst's opening leaves vout 13 mV below vcm and Cc 1.4 mV below, and S_in's opening pulls the floating B 0.12 to 0.18 V down, so the transistors' 0.5 V sample leaves slewing about 3 ns ahead of attempt 1's model and the 1.3 V sample about 1 ns behind. B's capacitance is now counted in the hold load too. The mirrors are those of attempt 1.

Model bench (`signoff sim signoff/crehold.toml model --corner CORNER`) on commit 4e8f12f. The figures are |model - transistors| of the held error, the larger of 1.3 V after 0.5 V and the reverse.

| Corner | at 100 ns (mV) | at 150 ns (mV) | at 229 ns (mV) |
|---|---|---|---|
| tt | 2.037 | 0.049 | 0.014 |
| ss_cold | 0.391 | 0.053 | 0.044 |
| ss_hot | 1.006 | 0.215 | 0.079 |
| ff_hot | 1.981 | 0.134 | 0.030 |

The 0.5 V sample now agrees within 1.31 mV at 100 ns at every corner, where attempt 1 left 2.00 mV at ff_hot. The 1.3 V sample moved the other way, from 1.45 to 2.04 mV at tt and from 1.20 to 1.98 mV at ff_hot, and the row misses at tt by 0.04 mV. That sample's slewing agrees within 3 mV up to 80 ns, and the model then overshoots about 2 mV further, because its NMOS mirror follows the PMOS output with about twice the transistors' delay once the pair has turned that side off.
