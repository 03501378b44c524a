* Crehold bench fixture

.include spice/crehold.spice

* supplies and bench references
* The bench current has its own supply, so it does not count in the IP's vdd current. Like a
* chip's reference it falls to zero as ibias nears that supply, because the bias opens its
* input until vdd is up and in power-down, where an ideal source would drive the pin to
* hundreds of volts.
vground vss 0 0
vreference vbench 0 {vdd}
bref vbench ibias i=10u*tanh(max(v(vbench)-v(ibias), 0)/0.1)
vcommon vcm 0 0.9

* awake
vpowerdown pd 0 0

* device under test
xdut vdd vss clk hold_req pd atest_en atest_sel ibias vcm vin vout atest crehold

* input source, 1 kOhm
rsource source vin 1k

* clock driver
rclock clock clk 50

* SAR-DAC load and tester
xdac vout vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
ctester atest vss 10p
rtester atest vss 10meg
