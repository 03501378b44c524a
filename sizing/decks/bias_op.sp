* Bias operating point
$header
.option num_threads=1
.include $root/spice/bias.spice

* supplies and bench bias
vdd vdd 0 $vdd
vss vss 0 0
ibias vdd ibias 10u

xdut ibias vss diode vbn vdd vss bias

.control
op
$prints
.endc
.end
