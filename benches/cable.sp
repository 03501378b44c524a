* Crehold with a tester cable parked at 0 V

.option num_threads=1
.include benches/fixture.inc
.include benches/sequencer.inc

* supply and clock
vsupply vdd 0 pwl(0 0 200n {vdd})
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 500n)

* tester pins: reset, then test mode with count = 15, vout on the pin
* test_en rises between the second and third falling edges. The sequencer stretches the
* hold from 1770 ns to 9500 ns, tracks once, and stretches again from 9770 ns to 17500 ns.
vreset rst_n 0 pwl(0 0 1100n 0 1100.2n {vdd})
vtest test_en 0 pwl(0 0 1500n 0 1500.2n {vdd})
vbias bias_sel 0 0
vcount3 count3 0 {vdd}
vcount2 count2 0 {vdd}
vcount1 count1 0 {vdd}
vcount0 count0 0 {vdd}

* tester cable, 100 pF with the fixture's 10 pF, parked at 0 V
* The first stretch meets the parked cable. The second meets the cable that the first left
* at vout, so it is the same hold with the cable precharged.
ccable atest vss 90p
.ic v(atest)=0

* input at the top of the range, the largest step onto the parked cable
* The rows also run it at 0.9 V, where the mux conducts least.
.param level=1.3
vinput source 0 {level}

.save v(vdd) v(vout) v(atest) v(xdut.x) v(hold_req) v(atest_en)

.control
tran 0.05n 17500n 0 0.1n

* check both stretches that the sequencer made
let half = v(vdd)[length(v(vdd))-1]/2
meas tran first_start when v(hold_req)=$&half rise=1
meas tran first_end when v(hold_req)=$&half fall=1
meas tran second_start when v(hold_req)=$&half rise=2
meas tran cable_on when v(atest_en)=$&half rise=1
meas tran cable_off when v(atest_en)=$&half fall=1
meas tran second_cable_on when v(atest_en)=$&half rise=2
let first_ns = (first_end - first_start)*1e9
let cable_ns = (cable_off - cable_on)*1e9
let second_from_ns = (second_cable_on - second_start)*1e9
echo "hold_req high for $&first_ns ns, the cable on vout for $&cable_ns ns"
echo "the second cable joins $&second_from_ns ns into its hold"

* disturbance of the parked cable
meas tran x_lowest min v(xdut.x) from=2000n to=3000n
meas tran vout_lowest min v(vout) from=2000n to=3000n
echo "X falls to $&x_lowest V and vout to $&vout_lowest V as the parked cable joins"

* held output over each stretch, from before the cable joins to the end of the hold
meas tran parked_start find v(vout) at=1999n
meas tran parked_end find v(vout) at=9499n
meas tran charged_start find v(vout) at=9999n
meas tran charged_end find v(vout) at=17499n
let parked_change_mv = 1000*(parked_end - parked_start)
let charged_change_mv = 1000*(charged_end - charged_start)
echo "held output moves $&parked_change_mv mV with the parked cable, $&charged_change_mv mV with the cable at vout"
let held_change_mv = abs(parked_change_mv - charged_change_mv)
echo "held_change_mv = $&held_change_mv"

* pin against vout as each stretch ends
* With the cable precharged, what is left is the static drop into the tester's 10 MOhm.
meas tran pin_end find v(atest) at=9499n
meas tran charged_pin_end find v(atest) at=17499n
let pin_error_mv = 1000*abs(pin_end - parked_end)
let static_mv = 1000*abs(charged_pin_end - charged_end)
echo "pin_error_mv = $&pin_error_mv"
echo "static drop $&static_mv mV with the cable precharged"
let settling_mv = pin_error_mv - static_mv
echo "the parked cable is $&settling_mv mV from its static level as the first stretch ends"

* time from the cable joining until the pin stays within 1 and 0.1 mV of its static level
* Each is the last time in the first stretch at which the pin is further away, so a pin that
* never settles reads the whole stretch.
let residue_mv = abs(1000*(v(vout) - v(atest)) - static_mv)
let window = (time gt cable_on) * (time lt 9499n)
let last_1mv = vecmax(window * (residue_mv gt 1) * time)
let last_100uv = vecmax(window * (residue_mv gt 0.1) * time)
let settle_1mv_ns = (last_1mv - cable_on)*1e9
let settle_100uv_ns = (last_100uv - cable_on)*1e9
echo "pin within 1 mV of its static level $&settle_1mv_ns ns and within 0.1 mV $&settle_100uv_ns ns after the cable joins"
.endc
.end
