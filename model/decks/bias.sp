* Crehold model: bias

.option num_threads=1
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* supplies and the bench current
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vbench 0 {vdd}
iref vbench ibias 10u

* bias into the OTA's tail, the OTA balanced in unity gain at vcm on its own supply
xbias ibias vss diode vbn vdd vss bias
vcommon vcm 0 0.9
vamplifier vddota 0 {vdd}
xota vcm out out vbn vddota vss ota

.control
op

* vbn, and the tail current as a quarter of the OTA's supply current
* At balance each side's diode carries half the tail, and the 1:3 mirrors three times that.
let vbn_v = v(vbn)
let tail_ua = -1e6*i(vamplifier)/4
echo "vbn_v = $&vbn_v"
echo "tail_ua = $&tail_ua"
.endc
.end
