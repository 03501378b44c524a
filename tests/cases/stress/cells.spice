* leaf cell
.subckt leaf d g s x
+ w=1
xn d g s x sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second device on other nets
xp x d g x sky130_fd_pr__pfet_01v8 w = 1 l = 0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inline note
xc d g sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends leaf
