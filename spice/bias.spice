* Crehold bias

.subckt bias ibias pd diode vbn vdd vss

* invert power-down
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* connect the bench current
* The switch opens in power-down so the chip's reference current has no path. The reference
* then lifts the pin to vdd, so a device with its gate at vdd stands between them and keeps
* the switch's drain a threshold below vdd. Each 4/0.5 um device drops about 20 mV at 10 uA
* at ss_cold, and the length keeps the leakage low.
xguard ibias vdd guard vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xconnect guard pdb diode vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode, one unit of the OTA tail, if near 3
xdiode diode diode vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pull the diode and vbn to vss in power-down
* 0.5 um long keeps their leakage off the mirror at 125 C
xdiodeoff diode pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbnoff vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* filter vbn, about 30 ns
* Keep the time constant under 50 ns, because a slower vbn starves the tail for microseconds after power-up.
xfilter diode vbn vss sky130_fd_pr__res_high_po w=0.69 l=30
* two 22.27 um units, each inside the generator's 30 um, give the 2 pF of one 31.5 um plate
xhold1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xhold2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
.ends bias
