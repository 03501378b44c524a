* Crehold phase generator

* complementary output driver
.subckt phasegen_driver a out outb vdd vss
* invert for the true output
* the pre-driver is scaled with the output stage so both keep their edge ratio
xmip mb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin mb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pass the complement through an on gate to match one inverter delay
xmtn a vdd m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp a vss m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* align m and mb
* weak cross-coupled pair, it only pulls the two edges together
* 1 um long so that the small pass gate flips it at ss_cold
xmkp1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkn1 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp2 m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkn2 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stages
* Sized for the real load, one bootsw input and 20 fF of wire, with edges near 0.45 ns at ss_cold
* on the drawn cell.
* Larger stages on this light load drove the outputs past the rails and overstressed oxides at ff_hot.
xmop out mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmon out mb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmobp outb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmobn outb m vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends phasegen_driver

.subckt phasegen clk hold_req pd p1e p1eb p1 p1b p2 p2b diode vcm pbias vdd vss
* gate track with the hold request and power-down
* hold_b is a NOR, so power-down holds track low whatever clk does
xmhp1 hold_p hold_req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmhp2 hold_b pd hold_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmhn1 hold_b hold_req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhn2 hold_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 2 um NAND keeps clk to p1e under 1.5 ns at ss_cold
xmtp1 trk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtp2 trk_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn1 trk_b clk trk_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtn2 trk_n hold_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold the stack's middle node
* With clk low, a falling hold_b kicked trk_n 0.16 V below vss through the lower device's overlap,
* 2.14 V across the upper one at ff_hot. trk_n barely moves in normal use, so its MIM costs no delay.
xctrkn trk_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* drive p1e from track
* the driver's true output follows trk_b, so the two outputs swap here
xdrve trk_b p1eb p1e vdd vss phasegen_driver

* reference current for the reset delay
* Ten units of the 20/2 um bias diode in series carry a tenth of the bench current, about
* 0.8 uA. A single narrow device strayed 40 % over the corners through its narrow-width threshold.
* The chain's 3.4 pF of gate hangs on the bias diode's own node, ahead of the vbn filter. On vbn it slowed
* the filter fourfold and moved the held output by 0.3 mV between 230 ns and 1.2 us of hold.
xmref0 pbias diode ref1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref1 ref1 diode ref2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref2 ref2 diode ref3 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref3 ref3 diode ref4 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref4 ref4 diode ref5 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref5 ref5 diode ref6 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref6 ref6 diode ref7 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref7 ref7 diode ref8 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref8 ref8 diode ref9 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref9 ref9 diode vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 4/4 um mirror devices keep the ramp current within 2 % over mismatch, where 2/2 um gave 4.7 %
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charge the reset delay in track, up to vcm
xmpsource source pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpswitch delay trk_b charge vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stop the ramp once the reset is done
* Charged on to the rail, the ramp put 1.99 V across the switch and the emptying nfet at the
* sampling instant, and swung the comparator's tail under the vcm gate. It now stops a few tens
* of millivolts above vcm.
* The stop sits next to the source. Next to the ramp it held vdd on its far side while the ramp
* emptied at the sampling instant, 2.10 V across it at ss, 1.98 V, -40 C.
xmpstop charge reset_done source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* park the ramp's source at vdd in hold
* The mirror alone holds it there only once pbias has settled. After power-up or power-down the
* reference chain takes about a microsecond, and the falling pbias coupled the floating node
* 0.3 V below vss through the mirror device, 2.10 V across it at tt.
xmppark source p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 6.4 um of MIM gives 102 to 135 ns over the corners on the drawn cell, whose wiring puts about
* 13 fF more on the ramp.
xcd delay vss sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4

* empty the delay in hold
* a long nfet empties it over tens of ns, so the detector's outputs fall gently after the sampling instant
xmempty delay trk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* compare the delay with vcm
* The bench's vcm sets the threshold, so neither vdd nor the transistor corner moves it.
* The tail has its own diode, so the swing of ctail reaches no bias line.
xmpcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a 4/1 um pair and 2/1 um loads keep the comparator's offset near 10 mV, 1 ns of ramp, at 3 sigma
* Each side is two 2/1 um fingers, drawn interleaved with the other side's about one centre.
xmc1a c1 delay ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1b c1 delay ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2a c2 vcm ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2b c2 vcm ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcl1 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcl2 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow the falling delay_b
* A 4 um nfet stretches the edge that ends the reset to a few nanoseconds, as the RC detector did.
* Passed on at full speed, the comparator's sharp output kicked the acquire gate 0.15 V past vdd at ff_hot.
xmbp delay_b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbn delay_b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp reset_done delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn reset_done delay_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* acquire window from p1e and the reset delay
* sense p1e at its load so that p1 can only fall after it, minimum logic
* The p1e device sits at vss, so its falling gate cannot kick the stack's middle node below vss.
xmap1 acq_b p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmap2 acq_b reset_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xman1 acq_b reset_done acq_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xman2 acq_n p1e vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcacqn acq_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmip acq acq_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin acq acq_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* p1 after p2 has fallen
* 1 um pfets on the sensed phase set the gaps to 0.5 to 0.7 ns at ff_hot and 1.2 to 1.5 ns at ss_cold
* on the drawn cell
xm1p1 g1_n acq_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1p2 g1 p2 g1_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold the series node, as on trk_n
xcg1n g1_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm1n1 g1 acq_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1n2 g1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrv1 g1 p1 p1b vdd vss phasegen_driver

* p2 after p1 has fallen
xm2p1 g2_n acq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2p2 g2 p1 g2_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p1 kicked g2_n 0.1 V past vdd with acq high, 2.10 V on the upper pfet at ss, 1.98 V, -40 C
xcg2n g2_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm2n1 g2 acq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2n2 g2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdrv2 g2 p2 p2b vdd vss phasegen_driver
.ends phasegen
