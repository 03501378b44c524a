* Crehold model: OTA output current

.option num_threads=1
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* supplies and the bench current
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vbench 0 {vdd}
iref vbench ibias 10u

* OTA with its output held at a level and inn swept around vcm
xbias ibias vss diode vbn vdd vss bias
vplus inp 0 0.9
vminus inn 0 0.9
xota inp inn out vbn vdd vss ota
vforce out 0 0.9

.control
* output current and the mirror diodes' gates against inn at each output level, written for the model
* i(vforce) is the current that the OTA drives into vout. n1 is the inp side's PMOS diode and
* n3 the NMOS diode. Steps of 2 mV resolve each diode's transconductance where the pair
* switches.
foreach level 0.5 0.9 1.3
  alter vforce dc = $level
  dc vminus 0.55 1.25 0.002
  let output_a = i(vforce)
  wrdata ota_transfer_{$level}.txt output_a v(xota.n1) v(xota.n3)
end
let transfer_points = length(output_a)
echo "transfer_points = $&transfer_points"
.endc
.end
