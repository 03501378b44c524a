* Crehold track-and-hold

.subckt crehold vdd vss clk hold_req pd atest_en atest_sel ibias vcm vin vout atest

* bias from the bench current
xbias ibias pd diode vbn vdd vss bias

* OTA, inverting input at X
xota vcm x vout vbn vdd vss ota

* phases
xphases clk hold_req pd p1e p1eb p1 p1b p2 p2b diode vcm pbias vdd vss phasegen

* sampling capacitor and switches
xsampler vin x b vout p1e p1eb p1 p1b p2 p2b vdd vss fliparound

* test pin
xmux vout pbias atest_en atest_sel pd atest vdd vss tmux

* wire estimates
* X is kept short, because every femtofarad there lowers the feedback factor.
cwx x vss 3f
cwvout vout vss 30f
cwvbn vbn vss 20f
cwdiode diode vss 20f
cwpbias pbias vss 20f
cwphase1 p1 vss 20f
cwphase1b p1b vss 20f
cwphase1e p1e vss 20f
cwphase1eb p1eb vss 20f
cwphase2 p2 vss 20f
cwphase2b p2b vss 20f
.ends crehold
