* OTA operating point
$header
.option num_threads=1
.include $root/spice/bias.spice
.include $root/spice/ota.spice

* supplies and bench bias
vdd vdd 0 $vdd
vss vss 0 0
ibias vdd ibias 10u
vin inp 0 0.9

* bias block and OTA in unity gain
xbias ibias vss diode vbn vdd vss bias
xdut inp out out vbn vdd vss ota
cload out vss 2p

.control
op
$prints
.endc
.end
