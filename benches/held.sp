* Crehold held error and gain

.option num_threads=1
.include benches/fixture.inc

* supply
vsupply vdd 0 pwl(0 0 200n {vdd})

* clock, each hold stretched to 1230 ns
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 1500n)
vhold hold_req 0 0
venable atest_en 0 0
vselect atest_sel 0 0

* input, reaching 0.5, 1.3 and 0.9 V from both ends, changed 30 ns into each hold
vinput source 0 pwl(0 0.9
+ 2300n 0.9 2305n 1.3
+ 3800n 1.3 3805n 0.5
+ 5300n 0.5 5305n 1.3
+ 6800n 1.3 6805n 0.9
+ 8300n 0.9 8305n 0.5
+ 9800n 0.5 9805n 0.9)

.save v(vout)

.control
tran 0.05n 12500n 0 0.1n

* held values at 230 ns and 1230 ns of hold
let inputs = vector(6)
let inputs[0] = 1.3
let inputs[1] = 0.5
let inputs[2] = 1.3
let inputs[3] = 0.9
let inputs[4] = 0.5
let inputs[5] = 0.9
let short = vector(6)
let differences = vector(6)
let index = 0
while index < 6
  let short_time = 3999n + 1500n*index
  let long_time = 4999n + 1500n*index
  meas tran held_short find v(vout) at=$&short_time
  meas tran held_long find v(vout) at=$&long_time
  let short[index] = held_short
  let difference = 1000*(held_short - held_long)
  let differences[index] = difference
  let this_input = inputs[index]
  echo "sample $&index: input $&this_input V, held $&held_short V, change over 1 us $&difference mV"
  let index = index + 1
end

* slope of held against input
let input_mean = mean(inputs)
let short_mean = mean(short)
let slope = mean((inputs - input_mean)*(short - short_mean))/mean((inputs - input_mean)^2)
echo "slope $&slope"

* figures
let error_mv = vecmax(abs(differences))
let gain_error_pct = 100*abs(slope - 1)
echo "error_mv = $&error_mv"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
