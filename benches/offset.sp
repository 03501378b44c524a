* Crehold offset

.option num_threads=1
.include benches/fixture.inc

* supply, clock and modes
vsupply vdd 0 pwl(0 0 200n {vdd})
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 500n)
vhold hold_req 0 0
venable atest_en 0 0
vselect atest_sel 0 0

* input at vcm
vinput source 0 0.9

.save v(vout) v(xdut.vbn) v(xdut.xsampler.xsin.g) v(xdut.xsampler.xsrst.g) v(xdut.xsampler.xsflip.g)

.control
tran 0.05n 2000n 0 0.1n

* third hold, after two full periods
meas tran held find v(vout) at=1999n
meas tran vbn_first find v(xdut.vbn) at=1900n
meas tran gate_flip find v(xdut.xsampler.xsflip.g) at=1900n
echo "at the counted hold: vbn $&vbn_first V, S_flip gate $&gate_flip V"

let offset_mv = 1000*(held - 0.9)
echo "offset_mv = $&offset_mv"
.endc
.end
