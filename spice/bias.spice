* Crehold bias

.subckt bias ibias vbn vdd vss

* diode, one unit of the OTA tail, if near 3
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* filter vbn, about 30 ns
* Keep the time constant under 50 ns, because a slower vbn starves the tail for microseconds after power-up.
xfilter ibias vbn vss sky130_fd_pr__res_high_po w=0.69 l=30
* two 22.27 um units, each inside the generator's 30 um, give the 2 pF of one 31.5 um plate
xhold1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xhold2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
.ends bias
