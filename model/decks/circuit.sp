* Crehold model check on transistors

.option num_threads=1
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include benches/fixture.inc

* supply
vsupply vdd 0 pwl(0 0 200n {vdd})

* clock, first track at 500 ns
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 500n)
vhold hold_req 0 0
venable atest_en 0 0
vselect atest_sel 0 0

* input, changed 30 ns into each hold
* Two full periods at final vdd charge the bootstraps. The 0.5 V sample of the third period
* sets up the counted 1.3 V sample of the fourth, which sets up the counted 0.5 V sample of
* the fifth.
vinput source 0 pwl(0 0.9 1300n 0.9 1305n 0.5 1800n 0.5 1805n 1.3 2300n 1.3 2305n 0.5)

.save v(vout) v(clk)

.control
tran 0.05n 3000n 0 0.1n

* held error of each counted sample, from the clock's falling edge at the pin
let half = vecmax(v(clk))/2
meas tran rise_clock when v(clk)=half fall=4
meas tran fall_clock when v(clk)=half fall=5
foreach hold 100 150 229
  unlet rise_held fall_held
  let rise_time = rise_clock + $hold*1e-9
  let fall_time = fall_clock + $hold*1e-9
  meas tran rise_held find v(vout) at=rise_time
  meas tran fall_held find v(vout) at=fall_time
  let rise_error = 1000*(rise_held - 1.3)
  let fall_error = 1000*(fall_held - 0.5)
  echo "rise_{$hold}_mv = $&rise_error"
  echo "fall_{$hold}_mv = $&fall_error"
end
.endc
.end
