* Phase generator operating point
$header
.option num_threads=1
.include $root/spice/bias.spice
.include $root/spice/phasegen.spice

* supplies, bench bias and vcm
vdd vdd 0 $vdd
vss vss 0 0
ibias vdd ibias 10u
vcm vcm 0 0.9

* hold state, clk low
vclk clk 0 0
vhold hold_req 0 0

xbias ibias vss diode vbn vdd vss bias
xdut clk hold_req vss p1e p1eb p1 p1b p2 p2b diode vcm pbias vdd vss phasegen

.control
op
$prints
.endc
.end
