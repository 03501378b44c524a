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

* probes on the boosted gates
* The extracted sampler names these nets flat (xsin_g), the schematic nests them (xsin.g).
* Only one of the two exists in a run, so each probe takes 1 Ohm to both and carries no current.
.subckt probe node nested flat
rnested node nested 1
rflat node flat 1
.ends probe
xprobegatein probe_gate_in xdut.xsampler.xsin.g xdut.xsampler.xsin_g probe
xprobegaterst probe_gate_rst xdut.xsampler.xsrst.g xdut.xsampler.xsrst_g probe
xprobegateflip probe_gate_flip xdut.xsampler.xsflip.g xdut.xsampler.xsflip_g probe

.save v(vout) v(xdut.vbn) v(probe_gate_in) v(probe_gate_rst) v(probe_gate_flip)

.control
tran 0.05n 2000n 0 0.1n

* third hold, after two full periods
meas tran held find v(vout) at=1999n
meas tran vbn_first find v(xdut.vbn) at=1900n
meas tran gate_flip find v(probe_gate_flip) at=1900n
echo "at the counted hold: vbn $&vbn_first V, S_flip gate $&gate_flip V"

let offset_mv = 1000*(held - 0.9)
echo "offset_mv = $&offset_mv"
.endc
.end
