* Crehold droop over a stretched hold

.option num_threads=1
.include benches/fixture.inc
.include benches/sequencer.inc

* supply and clock
vsupply vdd 0 pwl(0 0 200n {vdd})
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 500n)

* tester pins: reset, then test mode with count = 15, vout on the pin
* test_en rises between the second and third falling edges, so the sequencer stretches the
* third hold, from 1770 ns to the rising edge at 9500 ns.
vreset rst_n 0 pwl(0 0 1100n 0 1100.2n {vdd})
vtest test_en 0 pwl(0 0 1500n 0 1500.2n {vdd})
vbias bias_sel 0 0
vcount3 count3 0 {vdd}
vcount2 count2 0 {vdd}
vcount1 count1 0 {vdd}
vcount0 count0 0 {vdd}

* input at the top of the range, 0.4 V across S_rst in hold
vinput source 0 1.3

.save v(vdd) v(vout) v(xdut.x) v(hold_req) v(atest_en)

.control
tran 0.05n 9500n 0 0.1n

* check the stretch that the sequencer made
let half = v(vdd)[length(v(vdd))-1]/2
meas tran stretch_start when v(hold_req)=$&half rise=1
meas tran stretch_end when v(hold_req)=$&half fall=1
meas tran cable_on when v(atest_en)=$&half rise=1
let stretch_ns = (stretch_end - stretch_start)*1e9
let cable_on_ns = (cable_on - stretch_start)*1e9
echo "hold_req high for $&stretch_ns ns, the pin joins vout $&cable_on_ns ns into the hold"

* held output from the pin's settling to the end of the hold
* The pin joins 230 ns into the hold, and its 10 MOhm moves vout by about 0.1 mV through the
* loop's output resistance. The window starts once vout has settled, 730 ns into the hold,
* and the change is scaled to the 7.5 us stretch.
meas tran held_start find v(vout) at=2500n
meas tran held_end find v(vout) at=9499n
meas tran x_start find v(xdut.x) at=2500n
meas tran x_end find v(xdut.x) at=9499n
let window = 6.999u
let change_mv = 1000*(held_end - held_start)
echo "held output moves $&change_mv mV from 730 ns into the hold to its end"

* estimate the current into X from the charge on Cs
let current_pa = 1e12*2p*(held_end - held_start)/window
echo "current into X, from 2 pF times the output slope: $&current_pa pA"
echo "X moved from $&x_start V to $&x_end V"

let droop_mv = abs(change_mv)*7.5u/window
echo "droop_mv = $&droop_mv"
.endc
.end
