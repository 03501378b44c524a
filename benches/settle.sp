* Crehold hold settling

.option num_threads=1
.include benches/fixture.inc

* supply
vsupply vdd 0 pwl(0 0 200n {vdd})

* clock, each hold stretched to 1230 ns
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 1500n)
vhold hold_req 0 0
venable atest_en 0 0
vselect atest_sel 0 0

* input at both ends of the range, 0.4 V from vcm
vinput source 0 pwl(0 0.9 2300n 0.9 2305n 1.3 3800n 1.3 3805n 0.5)

.save v(vout)

.control
tran 0.05n 6500n 0 0.1n

* settling to 0.3 mV of the value 1 us later
meas tran final_high find v(vout) at=4999n
meas tran final_low find v(vout) at=6499n
let error_high = abs(v(vout) - final_high)
let error_low = abs(v(vout) - final_low)
* take the last time above 0.3 mV in each 230 ns hold
let late_high = time*(error_high gt 0.3m)*(time gt 3770n)*(time lt 4000n)
let late_low = time*(error_low gt 0.3m)*(time gt 5270n)*(time lt 5500n)
let settled_high = vecmax(late_high)
let settled_low = vecmax(late_low)
let high_ns = 1e9*(settled_high - 3770n)
let low_ns = 1e9*(settled_low - 5270n)
echo "to 1.3 V: $&high_ns ns, to 0.5 V: $&low_ns ns"

let settle_ns = high_ns
if low_ns > high_ns
  let settle_ns = low_ns
end
echo "settle_ns = $&settle_ns"
.endc
.end
