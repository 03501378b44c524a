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

.save v(vout)

.control
tran 0.05n 17500n 0 0.1n

* report the tone and 32 held values for the fit
echo "psrr tone 0.01 V peak at 437500 Hz"
let index = 0
while index < 32
  let held_time = 1499n + 500n*index
  meas tran held find v(vout) at=$&held_time
  echo "psrr sample $&index $&held_time $&held"
  let index = index + 1
end
.endc
.end
