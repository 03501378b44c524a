* Crehold model: switch resistance and open capacitance

.option num_threads=1
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* closed switch between a and 10 mV more
* Each 400 ns period opens the switch for 200 ns to charge the bootstrap, then closes it.
* a steps to 0.5, 0.9 and 1.3 V while the switch is open.
vphase on 0 pulse(0 {vdd} 200n 0.2n 0.2n 199.8n 400n)
vphaseb onb 0 pulse({vdd} 0 200n 0.2n 0.2n 199.8n 400n)
va a 0 pwl(0 0.5 300n 0.5 500n 0.5 510n 0.9 900n 0.9 910n 1.3)
vb bsource a 0.01
vmeasure bsource b 0
xclosed a b on onb vdd vss bootsw

* open switch, b at vcm and a at vout's track level
vopena openasource 0 0.9
vopenb openbsource 0 dc 0.9 ac 1
xopen openasource openbsource vss vdd vdd vss bootsw

.control
* capacitance of the open switch's b terminal at 1 MHz
ac lin 1 1meg 1meg
let open_b_ff = 1e15*imag(-i(vopenb))/(2*pi*1meg)
echo "open_b_ff = $&open_b_ff"

* on-resistance at the end of each closed phase
tran 0.05n 1200n 0 0.2n
meas tran current_05 find i(vmeasure) at=399n
meas tran current_09 find i(vmeasure) at=799n
meas tran current_13 find i(vmeasure) at=1199n
let ron_05_ohm = 0.01/current_05
let ron_09_ohm = 0.01/current_09
let ron_13_ohm = 0.01/current_13
echo "ron_05_ohm = $&ron_05_ohm"
echo "ron_09_ohm = $&ron_09_ohm"
echo "ron_13_ohm = $&ron_13_ohm"
.endc
.end
