* extracted
.subckt ota inp inn out vbn vdd vss
X0 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5
Cw1 inn out 0.4f
Cw2 inn vss 1.5f
Cw3 inn tail
+ 2.5f
Cw4 out vss 3f
.ends
