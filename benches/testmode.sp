* Crehold in test mode with a tester cable

.option num_threads=1
.include benches/fixture.inc

* ramp vdd to end 10 ns into the first track
vsupply vdd 0 pwl(0 0 510n {vdd})

* clock, first track at 500 ns
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 500n)
vhold hold_req 0 0
* enable the test pin through track and hold, with vout selected
venable atest_en 0 {vdd}
vselect atest_sel 0 0

* tester cable, 100 pF with the fixture's 10 pF
ccable atest vss 90p

* input, changed 30 ns into each hold
* Three samples are discarded: the first track starts before vdd is final, and two full
* periods at final vdd follow to charge the bootstrap capacitors.
vinput source 0 pwl(0 0.9
+ 1800n 0.9 1805n 0.5
+ 2300n 0.5 2305n 1.3
+ 2800n 1.3 2805n 0.9
+ 3300n 0.9 3305n 0.7
+ 3800n 0.7 3805n 1.1
+ 4300n 1.1 4305n 0.6
+ 4800n 0.6 4805n 1.2
+ 5300n 1.2 5305n 1.0)

.control
tran 0.05n 6000n 0 0.1n

* held samples
let inputs = vector(8)
let inputs[0] = 0.5
let inputs[1] = 1.3
let inputs[2] = 0.9
let inputs[3] = 0.7
let inputs[4] = 1.1
let inputs[5] = 0.6
let inputs[6] = 1.2
let inputs[7] = 1.0
let errors = vector(8)
let index = 0
while index < 8
  let held_time = 2499n + 500n*index
  meas tran held find v(vout) at=$&held_time
  let this_input = inputs[index]
  let this_error = 1000*(held - this_input)
  let errors[index] = this_error
  echo "sample $&index: input $&this_input V, error $&this_error mV"
  let index = index + 1
end

* figures
let error_mv = vecmax(abs(errors))
echo "error_mv = $&error_mv"
.endc
.end
