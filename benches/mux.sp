* Test-pin mux bench
.option num_threads=1

* the bias, for configurations that do not list it
.include spice/bias.spice

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* vout as the OTA output, through 1 kOhm into the 27 pF of Cc and the DAC
vout vout_source 0 pwl(0 1.3 2500n 1.3 2510n 0.5 5800n 0.5 5810n 0.9)
rout vout_source in0 1k
cout in0 vss 27p

* bias and phase generator, whose reference feeds the bias replica on in1
vbench bench 0 {vdd}
iref bench ibias 10u
xbias ibias vss diode vbn vdd vss bias
vcommon vcm 0 0.9
vclk clk 0 0
xphases clk vss vss p1e p1eb p1 p1b p2 p2b diode vcm pbias vdd vss phasegen

* enable: settle to 1.3 V, kick at 1.3 V, settle to 0.5 V, kick at 0.5 V, select back and forth, settle to 0.9 V,
* then show the bias replica
ven en_source 0 pwl(0 0 100n 0 100.2n {vdd} 2100n {vdd} 2100.2n 0 3000n 0 3000.2n {vdd} 4000n {vdd} 4000.2n 0 4500n 0 4500.2n {vdd} 5700n {vdd} 5700.2n 0 6000n 0 6000.2n {vdd})
ren en_source en 1k
vsel sel_source 0 pwl(0 0 5000n 0 5000.2n {vdd} 5500n {vdd} 5500.2n 0 8000n 0 8000.2n {vdd})
rsel sel_source sel 1k

xdut in0 pbias en sel vss y vdd vss tmux

* tester pin
cpin y vss 10p
rpin y vss 10meg

* start the pin at the bottom of the range
.ic v(y)=0.5

* on-resistance copy, in0 swept and y held 10 mV below it
vron ron_in0 0 0.9
eron ron_y_ref 0 ron_in0 0 1
vdrop ron_y ron_y_ref -0.01
xron ron_in0 pbias vdd vss vss ron_y vdd vss tmux

* capacitance copy, disabled as in normal operation, y on the tester load
vcap cap_in0 0 dc 0.9 ac 1
xcap cap_in0 pbias vss vss vss cap_y vdd vss tmux
ccappin cap_y vss 10p
rcappin cap_y vss 10meg

.control
save vdd en y in0 diode xdut.in1 xdut.on0 xdut.on0_b xdut.on1 xdut.on1_b vdrop#branch vcap#branch

* on-resistance over the in0 range
dc vron 0.5 1.3 0.01
let ron = 0.01/abs(vdrop#branch)
let ron_max = vecmax(ron)
echo "ron_ohm = $&ron_max"

* capacitance on in0 with the mux disabled
ac lin 1 1meg 1meg
let cin0 = abs(imag(vcap#branch))/(2*pi*1e6)*1e15
echo "cin0_ff = $&cin0"

tran 50p 10000n
let supply = v(vdd)[0]
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* settle from 0.5 V to within 1 mV of 1.3 V
let target = 1.3 - 1e-3
meas tran en_up when v(en)=$&half rise=1
meas tran y_settled when v(y)=$&target cross=last from=100n to=2100n
let settle = (y_settled - en_up)*1e9
echo "settle_ns = $&settle"

* settle from 0.5 V to within 1 mV of the final pin level near 0.9 V, where the gate conducts least
meas tran y_final find v(y) at=7950n
meas tran in0_final find v(in0) at=7950n
let target = y_final - 1e-3
meas tran en_up_mid when v(en)=$&half rise=1 from=5900n
meas tran y_settled_mid when v(y)=$&target cross=last from=6000n to=7950n
let settle_mid = (y_settled_mid - en_up_mid)*1e9
echo "settle_mid_ns = $&settle_mid"

* drop from in0 to the pin through the tester's 10 MOhm
let pin_error = (in0_final - y_final)*1e3
echo "pin_error_mv = $&pin_error"

* step on in0 as the mux opens, at both ends of the range
foreach opening 2100 4000
  unlet before highest lowest kick
  let just_before = ($opening - 5)*1e-9
  let from_time = $opening*1e-9
  let to_time = ($opening + 30)*1e-9
  meas tran before find v(in0) at=$&just_before
  meas tran highest max v(in0) from=$&from_time to=$&to_time
  meas tran lowest min v(in0) from=$&from_time to=$&to_time
  let kick = max(highest - before, before - lowest)*1e3
  echo "kick_mv = $&kick"
end

* break before make, judged at 10 % and 90 % of the gate swing
unlet off0 off0b on1 on1b off1 off1b on0 on0b
meas tran off0 when v(xdut.on0)=$&low fall=1 from=5000n
meas tran off0b when v(xdut.on0_b)=$&high rise=1 from=5000n
meas tran on1 when v(xdut.on1)=$&low rise=1 from=5000n
meas tran on1b when v(xdut.on1_b)=$&high fall=1 from=5000n
meas tran off1 when v(xdut.on1)=$&low fall=1 from=5500n
meas tran off1b when v(xdut.on1_b)=$&high rise=1 from=5500n
meas tran on0 when v(xdut.on0)=$&low rise=1 from=5500n
meas tran on0b when v(xdut.on0_b)=$&high fall=1 from=5500n
let gap_to1 = (min(on1, on1b) - max(off0, off0b))*1e9
let gap_to0 = (min(on0, on0b) - max(off1, off1b))*1e9
let bbm_gap = min(gap_to1, gap_to0)
let overlap = -bbm_gap
echo "bbm_gap_ns = $&bbm_gap"
echo "overlap_ns = $&overlap"

* bias replica on the pin against the bias diode
meas tran pin_bias find v(y) at=9950n
meas tran replica find v(xdut.in1) at=9950n
meas tran bias_diode find v(diode) at=9950n
let replica_mv = abs(replica - bias_diode)*1e3
let pin_bias_mv = (pin_bias - bias_diode)*1e3
echo "bias diode $&bias_diode V, replica $&replica V, pin $&pin_bias V"
echo "replica_mv = $&replica_mv"
echo "pin_bias_mv = $&pin_bias_mv"
.endc
.end
