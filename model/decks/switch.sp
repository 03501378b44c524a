* Crehold model: reset switch

.option num_threads=1
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* supplies and bench references
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vbench 0 {vdd}
iref vbench ibias 10u
vcommon vcm 0 0.9

* phases from the phase generator, clocked through 50 Ohm, track from 230 ns to 500 ns
vclock clock 0 pulse(0 {vdd} 230n 0.2n 0.2n 269.8n 500n)
rclock clock clk 50
vhold hold_req 0 0
xphases clk hold_req vss p1e p1eb p1 p1b p2 p2b diode vcm pbias vdd vss phasegen
cwphase1 p1 vss 20f
cwphase1b p1b vss 20f
cwphase1e p1e vss 20f
cwphase1eb p1eb vss 20f
cwphase2 p2 vss 20f
cwphase2b p2b vss 20f

* S_rst closing the OTA around X
* The non-inverting input starts at the previous sample, so that vout sits there when S_rst
* closes, as after a hold, and steps to vcm as the track starts. 100 MOhm from vout to X
* sets the operating point and carries picoamperes in the transient.
vplus plus 0 pwl(0 {previous} 230n {previous} 230.2n 0.9)
xbias ibias vss diode vbn vdd vss bias
xota plus x vout vbn vdd vss ota
vmeasure x xswitch 0
xreset vout xswitch p1e p1eb vdd vss bootsw
rlevel vout x 100meg

* Cs, bottom plate through S_in and the 1 kOhm source
xcs1 x b sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
xcs2 x b sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
cxbwire x b {cxb_wire}
xinput vin b p1 p1b vdd vss bootsw
rsource source vin 1k
vinput source 0 {input}

* loads on vout, the sampler's extracted wiring and the top level's estimates
xdac vout vss sky130_fd_pr__cap_mim_m3_1 w={dac_w} l={dac_l}
cxwire x vss {cx_wire}
cbwire b vss {cb_wire}
cvoutwire vout vss {cvout_wire}
xmux vout vdd vss vss vss atest vdd vss tmux
ctester atest vss 10p
rtester atest vss 10meg

* S_flip as the load on its phase
vload load 0 0.9
xloadflip load loadflip p2 p2b vdd vss bootsw
cloadflip loadflip vss 1p

.control
tran 0.01n 510n 0 0.05n

* phase times
let half = vdd/2
meas tran clk_up when v(clk)=half rise=1
meas tran clk_down when v(clk)=half fall=1
meas tran p2_down when v(p2)=half fall=1
meas tran p1_up when v(p1)=half rise=1
meas tran p1e_down when v(p1e)=half fall=1
meas tran p2_up when v(p2)=half rise=1 from=clk_down
let reset_ns = 1e9*(p2_down - clk_up)
let acquire_ns = 1e9*(p1_up - clk_up)
let sample_ns = 1e9*(p1e_down - clk_down)
let flip_ns = 1e9*(p2_up - clk_down)
echo "reset_ns = $&reset_ns"
echo "acquire_ns = $&acquire_ns"
echo "sample_ns = $&sample_ns"
echo "flip_ns = $&flip_ns"

* charge into X as S_rst opens, and X's move over the same window
* The window closes 5 ns after the clock edge, once the boosted gate has reached vss. S_in
* has opened by then and X has followed B, which moves charge through S_rst's open
* capacitance that returns when X does.
let charge = integ(i(vmeasure))
let before = p1e_down - 1n
let after = p1e_down + 5n
meas tran charge_before find charge at=before
meas tran charge_after find charge at=after
meas tran x_before find v(x) at=before
meas tran x_after find v(x) at=after
let window_fc = -1e15*(charge_after - charge_before)
let x_move_mv = 1000*(x_after - x_before)
echo "window_fc = $&window_fc"
echo "x_move_mv = $&x_move_mv"

* vout, Cc's voltage and B as S_flip closes, where the hold starts
* S_rst's opening pulls vout's fast load down by about 10 to 15 mV, which Cc, behind Rz, has
* not followed by then. S_in's opening pulls the floating B down by about 0.15 V. B is read
* once S_in has opened, because its gate still falls as S_flip closes and all of that charge
* reaches the shared node.
meas tran vout_flip_v find v(vout) at=p2_up
meas tran cz_flip find v(xota.cz) at=p2_up
meas tran b_flip_v find v(b) at=after
let cc_flip_v = vout_flip_v - cz_flip
echo "vout_flip_v = $&vout_flip_v"
echo "cc_flip_v = $&cc_flip_v"
echo "b_flip_v = $&b_flip_v"
.endc
.end
