* Crehold supply rejection

.option num_threads=1
.include benches/fixture.inc

* supply with a 10 mV peak tone at 437.5 kHz
* 437.5 kHz puts exactly 7 tone cycles in 32 samples at 2 MS/s.
vsupply ramp 0 pwl(0 0 200n {vdd})
vtone vdd ramp sin(0 10m 437.5k 1500n)

* clock and modes
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 500n)
vhold hold_req 0 0
venable atest_en 0 0
vselect atest_sel 0 0

* constant input
vinput source 0 1.1

.save v(vout) v(vdd)

.control
tran 0.05n 17500n 0 0.1n

* measure the tone on vdd, its frequency over six whole cycles between falling crossings
meas tran vdd_low min v(vdd) from=1500n to=17500n
meas tran vdd_high max v(vdd) from=1500n to=17500n
let tone_peak = (vdd_high - vdd_low)/2
let tone_middle = (vdd_high + vdd_low)/2
meas tran tone_first when v(vdd)=$&tone_middle fall=1 from=1500n
meas tran tone_seventh when v(vdd)=$&tone_middle fall=7 from=1500n
let tone_hz = 6/(tone_seventh - tone_first)

* report the tone and 32 held values for the fit
echo "psrr tone $&tone_peak V peak at $&tone_hz Hz"
let index = 0
while index < 32
  let held_time = 1499n + 500n*index
  meas tran held find v(vout) at=$&held_time
  echo "psrr sample $&index $&held_time $&held"
  let index = index + 1
end
.endc
.end
