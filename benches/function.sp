* Crehold function from power-up

.option num_threads=1
.include benches/fixture.inc

* ramp vdd to end 10 ns into the first track
vsupply vdd 0 pwl(0 0 510n {vdd})

* clock, first track at 500 ns
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 500n)
vhold hold_req 0 0
venable atest_en 0 0
vselect atest_sel 0 0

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

* probes on the boosted gates and Cboot tops
* The extracted sampler names these nets flat (xsin_g), the schematic nests them (xsin.g).
* Only one of the two exists in a run, so each probe takes 1 Ohm to both and carries no current.
.subckt probe node nested flat
rnested node nested 1
rflat node flat 1
.ends probe
xprobegatein probe_gate_in xdut.xsampler.xsin.g xdut.xsampler.xsin_g probe
xprobegaterst probe_gate_rst xdut.xsampler.xsrst.g xdut.xsampler.xsrst_g probe
xprobegateflip probe_gate_flip xdut.xsampler.xsflip.g xdut.xsampler.xsflip_g probe
xprobebootin probe_boot_in xdut.xsampler.xsin.top xdut.xsampler.xsin_top probe
xprobebootrst probe_boot_rst xdut.xsampler.xsrst.top xdut.xsampler.xsrst_top probe
xprobebootflip probe_boot_flip xdut.xsampler.xsflip.top xdut.xsampler.xsflip_top probe

.control
tran 0.05n 6000n 0 0.1n

* write every node for the stress check
write stress.raw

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

* states at the first counted hold
meas tran vbn_first find v(xdut.vbn) at=2400n
meas tran gate_in find v(probe_gate_in) at=2400n
meas tran gate_rst find v(probe_gate_rst) at=2400n
meas tran gate_flip find v(probe_gate_flip) at=2400n
meas tran boot_in find v(probe_boot_in) at=2400n
meas tran boot_rst find v(probe_boot_rst) at=2400n
meas tran boot_flip find v(probe_boot_flip) at=2400n
echo "samples discarded: 3"
echo "at the first counted hold: vbn $&vbn_first V"
echo "at the first counted hold: gates $&gate_in $&gate_rst $&gate_flip V (S_in S_rst S_flip)"
echo "at the first counted hold: Cboot tops $&boot_in $&boot_rst $&boot_flip V"

* supply current over the eight counted periods
meas tran supply avg i(vsupply) from=2000n to=6000n

* figures
let error_mv = vecmax(abs(errors))
let idd_ua = -1e6*supply
echo "error_mv = $&error_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
