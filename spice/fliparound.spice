* Crehold flip-around network

.subckt fliparound vin x b vout p1e p1eb p1 p1b p2 p2b vdd vss

* sampling capacitor
* 31.5 x 31.5 um gives 2 pF, top plate at x
xcs x b sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* input switch
xsin vin b p1 p1b vdd vss bootsw

* reset switch
xsrst vout x p1e p1eb vdd vss bootsw

* flip switch
xsflip vout b p2 p2b vdd vss bootsw

* wire estimates
* The bottom plate on metal3 carries most of the parasitic to substrate.
cwx x vss 5f
cwb b vss 20f

.ends fliparound
