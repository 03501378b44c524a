* Crehold flip-around network
.subckt fliparound vin x b vout p1e p1eb p1 p1b p2 p2b vdd vss
xcs x b sky130_fd_pr__cap_mim_m3_1 w=31.5 l=20
cwx x vss 5f
.ends fliparound
xdac vout vss sky130_fd_pr__cap_mim_m3_1 w=12 l=31.5
