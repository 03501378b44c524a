* Crehold in test mode with a tester cable

.option num_threads=1
.include benches/fixture.inc
.include benches/sequencer.inc

* ramp vdd to end 10 ns into the first track
vsupply vdd 0 pwl(0 0 510n {vdd})

* clock, first track at 500 ns
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 500n)

* tester pins: reset, then test mode for four stretched holds, vout on the pin
* The tester moves test_en inside holds, away from both clock edges. With count = 4 each
* hold lasts 2230 ns and the cable is on vout for the last 2000 ns of it, enough for the
* OTA to recharge the cable through the mux at every corner. A row also runs count = 2,
* where the cable has 1 us.
.param count=4
.param period={(count+1)*500n}
* stop 10 ns after the first sample after test mode
.csparam stop_time={2770n + 4*period + 240n}
vreset rst_n 0 pwl(0 0 1100n 0 1100.2n {vdd})
vtest test_en 0 pwl(0 0 2400n 0 2400.2n {vdd} {2400n+3*period+count*500n} {vdd} {2400.2n+3*period+count*500n} 0)
* show_bias = 1 puts the bias replica on the pin for the whole of test mode
.param show_bias=0
.param bias_level={show_bias}
.csparam bias_selected={bias_level}
vbias bias_sel 0 {bias_level*vdd}
vcount3 count3 0 {vdd*floor(count/8)}
vcount2 count2 0 {vdd*(floor(count/4)-2*floor(count/8))}
vcount1 count1 0 {vdd*(floor(count/2)-2*floor(count/4))}
vcount0 count0 0 {vdd*(count-2*floor(count/2))}

* tester cable, 100 pF with the fixture's 10 pF, parked at 0 V unless park says otherwise
.param park=0
ccable atest vss 90p
.ic v(atest)={park}

* input, changed 30 ns into each hold
* Three samples are discarded: the first track starts before vdd is final, and two full
* periods at final vdd follow to charge the bootstrap capacitors. The sample at 2270 ns is
* the last before test mode, the next four (from 2770 ns, one period apart) are held through
* stretched holds, and the one after them is the first after test mode. The stretched
* samples reach both ends of the range and 0.9 V, where the mux conducts least.
vinput source 0 pwl(0 0.9
+ 1800n 0.9 1805n 1.2
+ 2300n 1.2 2305n 0.5
+ 2800n 0.5 2805n 1.3
+ {2800n+period} 1.3 {2805n+period} 0.9
+ {2800n+2*period} 0.9 {2805n+2*period} 0.6
+ {2800n+3*period} 0.6 {2805n+3*period} 1.0)

.control
tran 0.05n $&stop_time 0 0.1n

* write every node for the stress check
write stress.raw

* find each hold's end and the cable's time on vout
* A sequencer that never stretched would leave these measures empty and void the run.
let half = v(vdd)[length(v(vdd))-1]/2
meas tran stretch_start when v(hold_req)=$&half rise=1
meas tran stretch_last_end when v(hold_req)=$&half fall=4
let last_stretch_ns = (stretch_last_end - stretch_start)*1e9
echo "hold_req spans $&last_stretch_ns ns over the four stretched holds"

* find the cable's time on the pin
* With vout selected the cable joins inside stretches of four periods or more, and with the
* bias replica selected it stays on for the whole of test mode.
meas tran pin_highest max v(atest_en)
if pin_highest < half
  echo "the pin never joins: the sequencer keeps it off in stretches this short"
else
  meas tran cable_on when v(atest_en)=$&half rise=1
  meas tran cable_off when v(atest_en)=$&half fall=1
  let cable_from_ns = (cable_on - 2770n)*1e9
  let cable_to_ns = (cable_off - 2770n)*1e9
  echo "cable on from $&cable_from_ns ns to $&cable_to_ns ns after the first stretched sampling instant"
  if bias_selected < 0.5
    meas tran cable_last_off when v(atest_en)=$&half fall=4
    let last_cable_ns = (cable_last_off - cable_on)*1e9
    echo "cable spans $&last_cable_ns ns over the four stretched holds"
  end
end

* held samples, each at the end of its hold
let inputs = vector(6)
let inputs[0] = 1.2
let inputs[1] = 0.5
let inputs[2] = 1.3
let inputs[3] = 0.9
let inputs[4] = 0.6
let inputs[5] = 1.0
* take the stretch period from the sequencer's own edges
meas tran stretch_second when v(hold_req)=$&half rise=2
let period = stretch_second - stretch_start
let ends = vector(6)
let ends[0] = 2499n
let index = 1
while index < 5
  let ends[index] = stretch_start + index*period - 271n
  let index = index + 1
end
let ends[5] = stretch_start + 4*period + 229n
let errors = vector(6)
let index = 0
while index < 6
  let held_time = ends[index]
  meas tran held find v(vout) at=$&held_time
  meas tran pin find v(atest) at=$&held_time
  let this_input = inputs[index]
  let this_error = 1000*(held - this_input)
  let this_pin = 1000*(pin - held)
  let errors[index] = this_error
  echo "sample $&index: input $&this_input V, error $&this_error mV, pin - vout $&this_pin mV"
  let index = index + 1
end

* figures
let before_error_mv = errors[0]
let after_error_mv = errors[5]
echo "last sample before test mode: $&before_error_mv mV"
echo "first sample after test mode: $&after_error_mv mV"
let error_mv = vecmax(abs(errors))
echo "error_mv = $&error_mv"
let next_error_mv = abs(after_error_mv)
echo "next_error_mv = $&next_error_mv"

* reset delay of each track while the bias replica is on the pin
meas tran test_on when v(test_en)=$&half rise=1
meas tran test_off when v(test_en)=$&half fall=1
if bias_selected > 0.5
  let track = 1
  while track < 4
    unlet p1e_up p2_down
    meas tran p1e_up when v(xdut.p1e)=$&half rise=$&track from=$&cable_on
    meas tran p2_down when v(xdut.p2)=$&half fall=1 from=$&p1e_up
    let t_reset_on_ns = (p2_down - p1e_up)*1e9
    echo "t_reset_on_ns = $&t_reset_on_ns"
    let track = track + 1
  end
end

* bias line against its level before test mode, at the end of each period
let before_time = test_on - 10n
meas tran vbn_before find v(xdut.vbn) at=$&before_time
let vbn_shift_mv = 0
let sample_time = test_on + 490n
let stop_time = test_off + 1000n
while sample_time < stop_time
  meas tran vbn_now find v(xdut.vbn) at=$&sample_time
  let vbn_shift_mv = max(vbn_shift_mv, 1000*abs(vbn_now - vbn_before))
  let sample_time = sample_time + 500n
end
echo "vbn_shift_mv = $&vbn_shift_mv"
.endc
.end
