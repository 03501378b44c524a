* Crehold symmetric OTA

* PMOS composite
.subckt pcomposite d g s
* composite load m=9
* 0.5 um units put the mirror pole near 13 MHz at ss_hot, where the Rz zero takes it
* 60 um units give if near 4 at 125 C and VSG under 1.25 V at ss_cold
xloads mid g s s sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xloadd1 d g mid s sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xloadd2 d g mid s sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xloadd3 d g mid s sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xloadd4 d g mid s sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xloadd5 d g mid s sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xloadd6 d g mid s sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xloadd7 d g mid s sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xloadd8 d g mid s sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xloadd9 d g mid s sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
.ends pcomposite

* NMOS composite
.subckt ncomposite d g s
* composite sink m=11
* 1 um units put the NMOS mirror pole above twice the crossover at ss_cold
* m = 11 keeps the composite's Early voltage, and so the gain at vout = 0.5 V
xsinks mid g s s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd1 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd2 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd3 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd4 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd5 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd6 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd7 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd8 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd9 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd10 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkd11 d g mid s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ncomposite

.subckt ota inp inn out vbn vdd vss

* input pair, if near 1 at 25 uA a side
* not degenerated, because A0 falls with any Gm it gives up
xpairp1 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpairp2 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpairp3 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpairp4 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpairn1 n2 inn tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpairn2 n2 inn tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpairn3 n2 inn tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpairn4 n2 inn tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* pair dummies, off, both ends of the common-centroid row
* Each shares a drain stripe with an end unit on n1, so its source is tied there too.
xdummy1 n1 vss n1 vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xdummy2 n1 vss n1 vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* tail, five units of the bias diode, if near 3 for 0.1 V of VDSsat
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS diode loads
xloadp n1 n1 vdd pcomposite
xloadn n2 n2 vdd pcomposite

* PMOS outputs, 1:3 as repeated composites
xsourcep1 out n1 vdd pcomposite
xsourcep2 out n1 vdd pcomposite
xsourcep3 out n1 vdd pcomposite
xsourcen1 n3 n2 vdd pcomposite
xsourcen2 n3 n2 vdd pcomposite
xsourcen3 n3 n2 vdd pcomposite

* NMOS mirror 1:1 at 75 uA
xmirror1 n3 n3 vss ncomposite
xmirror2 n3 n3 vss ncomposite
xmirror3 n3 n3 vss ncomposite
xsink1 out n3 vss ncomposite
xsink2 out n3 vss ncomposite
xsink3 out n3 vss ncomposite

* compensation at the output
* 16 pF sets the crossover near 9 MHz at ss_hot, because more Cc slows the 0.4 V hold step past 200 ns
* Rz, about 800 Ohm, puts a zero near 12 MHz on the two mirror poles
* A larger Rz leaves a slow doublet in the hold step
* nine 29.83 um units, the generator's largest, give the 16 pF of one 89.5 um plate
xcc1 out cz sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83
xcc2 out cz sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83
xcc3 out cz sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83
xcc4 out cz sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83
xcc5 out cz sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83
xcc6 out cz sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83
xcc7 out cz sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83
xcc8 out cz sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83
xcc9 out cz sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83
xrz cz vss vss sky130_fd_pr__res_high_po w=5.73 l=13

.ends ota
