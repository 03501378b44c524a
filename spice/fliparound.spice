* Crehold flip-around network

.subckt fliparound vin x b vout p1e p1eb p1 p1b p2 p2b vdd vss

* sampling capacitor
* Two 22.27 um units give the 2 pF of one 31.5 um plate within the generator's 30 um.
* Their top plates carry x, so the bottom plates on b face the substrate.
xcs1 x b sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
xcs2 x b sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27

* input switch
xsin vin b p1 p1b vdd vss bootsw

* reset switch
xsrst vout x p1e p1eb vdd vss bootsw

* flip switch
xsflip vout b p2 p2b vdd vss bootsw

.ends fliparound
