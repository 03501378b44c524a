* Crehold bootstrapped switch

.subckt bootsw a b on onb vdd vss

* main switch
* 10/0.15 um keeps S_rst under 200 Ohm at ss_cold and 260 Ohm at ss_hot at a = 1.3 V
* drawn as four single 2.5 um fingers, mirrored in pairs as b|a a|b b|a a|b
xmain1 a g b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmain2 a g b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmain3 a g b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmain4 a g b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bootstrap capacitor
xcboot top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* limit the boost
* A MIM from gate to Cboot's bottom divides the stored vdd to about 0.77 vdd, a ratio of MIM
* to MIM that holds over corners and does not depend on a.
xcdivide g bot sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

* charge Cboot in hold
xcharge vdd g top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom bot onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* connect Cboot across gate and a
xgateon top pg g top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow a g bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lift Cboot's bottom at turn-on
* Driving the bottom from a while Cboot shares its charge with the gate keeps it from being
* pulled below vss, where it would overstress the devices gated by on and onb.
xlift a on bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive the gate-on PMOS
xpgreset pg on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgdown pg on bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cancel the edge coupling on pg
* A device gated by onb with both ends on pg injects the opposite charge of the on-gated reset and
* pull-down overlaps, so pg does not overshoot vdd at turn-on. 1.5 um cancels 0.42 + 1 um at ff.
xpgbalance pg onb pg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* discharge the gate into Cboot's bottom
* The gate falls with the bottom plate, not against it, so neither is coupled below vss at
* turn-off. The cascode at vdd keeps the boosted gate's swing off the pull-down's oxide.
xcascode g vdd mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgateoff mid onb bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bootsw
