# Crehold test-pin mux layout

source [file join [file dirname [info script]] draw.tcl]
crashbackups stop
drc off
set cell tmux
load $cell

# y of track k in a channel that starts at edge
proc level {edge k} {expr {$edge + 0.9 + 0.8 * $k}}

# ---- logic band: nfets under the channel at 0, pfets over it at 5.0
# Columns from the left: the pd and sel inverters, the two NANDs with pd_b on their
# outer columns, then each path's break-before-make NOR and gate driver. The NAND
# stacks' inner nodes and the NORs' series nodes join inside their rows.
logic_row logic n 0 1 -1.6 {
    {xmpn 1.0 0.42 0.15 pd vss pd_b -0.22}
    {xmsn 2.32 0.42 0.15 sel vss sel_b -0.22}
    {xma0n3 3.64 0.84 0.15 pd_b vss ask0_m -0.22}
    {xma0n2 4.96 0.84 0.15 sel_b ask0_m ask0_n -0.22}
    {xma0n1 6.28 0.84 0.15 en ask0_n ask0_b -0.22}
    {xma1n1 7.6 0.84 0.15 en ask1_b ask1_n 0.22}
    {xma1n2 8.92 0.84 0.15 sel ask1_n ask1_m 0.22}
    {xma1n3 10.24 0.84 0.15 pd_b ask1_m vss 0.22}
    {xm0n1 11.74 0.84 0.15 ask0_b vss go0 -0.22}
    {xm0n2 13.64 0.84 0.15 on1 vss go0 -0.22}
    {xmd0bn 15.14 1 0.15 go0 vss on0_b -0.22}
    {xmd0n 16.46 1 0.15 on0_b vss on0 -0.22}
    {xm1n1 17.96 0.84 0.15 ask1_b vss go1 -0.22}
    {xm1n2 19.86 0.84 0.15 on0 vss go1 -0.22}
    {xmd1bn 21.36 0.42 0.15 go1 vss on1_b -0.22}
    {xmd1n 22.68 0.42 0.15 on1_b vss on1 -0.22}
}
logic_row logic p 5.0 -1 7.6 {
    {xmpp 1.0 0.84 0.15 pd vdd pd_b -0.22}
    {xmsp 2.32 0.84 0.15 sel vdd sel_b -0.22}
    {xma0p3 3.64 0.84 0.15 pd_b vdd ask0_b -0.22}
    {xma0p2 4.96 0.84 0.15 sel_b vdd ask0_b -0.22}
    {xma0p1 6.28 0.84 0.15 en vdd ask0_b -0.22}
    {xma1p1 7.6 0.84 0.15 en ask1_b vdd 0.22}
    {xma1p2 8.92 0.84 0.15 sel ask1_b vdd 0.22}
    {xma1p3 10.24 0.84 0.15 pd_b ask1_b vdd 0.22}
    {xm0p1 11.74 0.42 1 ask0_b vdd go0_n -0.22}
    {xm0p2 13.64 0.42 1 on1 go0_n go0 -0.22}
    {xmd0bp 15.14 2 0.15 go0 vdd on0_b -0.22}
    {xmd0p 16.46 2 0.15 on0_b vdd on0 -0.22}
    {xm1p1 17.96 0.42 1 ask1_b vdd go1_n -0.22}
    {xm1p2 19.86 0.42 1 on0 go1_n go1 -0.22}
    {xmd1bp 21.36 0.84 0.15 go1 vdd on1_b -0.22}
    {xmd1p 22.68 0.84 0.15 on1_b vdd on1 -0.22}
}

# series nodes
jumper 3.86 4.74 -0.42
jumper 5.18 6.06 -0.42
jumper 7.82 8.70 -0.42
jumper 9.14 10.02 -0.42
jumper 12.385 12.995 5.21
jumper 18.605 19.215 5.21

# logic tracks, inputs from the left side
track logic pd [level 0 0] {0}
track logic sel_b [level 0 0]
track logic ask1_b [level 0 0]
track logic sel [level 0 1] {0}
track logic go0 [level 0 1]
track logic on0 [level 0 1]
track logic on1_b [level 0 1]
track logic en [level 0 2] {0}
track logic on1 [level 0 2]
track logic pd_b [level 0 3]
track logic on0_b [level 0 3]
track logic go1 [level 0 3]
track logic ask0_b [level 0 4]

# ---- pass band: pfets over the shared vdd rail up to 13.7, nfets from 18.7
# Each side of both paths is one row of 34 fingers, the in1 path's two at the left end
# beside the replica and the in0 path's 32 at the right, sharing a y stripe. Facing
# stripes carry the same net, so each runs straight across the channel. The rails stand
# 1.1 um off the fingers to clear the gate contacts that the generator puts on the far side.
set pass {y in1 y}
for {set k 3} {$k <= 34} {incr k} {lappend pass [expr {$k % 2 ? "pass0" : "y"}]}
logic_row pass p 13.7 1 7.6 {
    {xmrswitch 1.0 0.84 0.15 ask1_b in1 rep_s 0.22}
    {xmrsource 4.1 4 4 pbias rep_s vdd -1.0}
}
finger_row pass p 13.7 1 passp 16.36 5 0.15 $pass {{on1_b 0 1 7.75} {on0_b 2 33 24.97}}
logic_row pass n 18.7 -1 24.8 {
    {xmrdiode 4.1 4 4 in1 in1 vss 1.0}
}
finger_row pass n 18.7 -1 passn 16.36 5 0.15 $pass {{on1 0 1 7.25} {on0 2 33 25.47}}
jumper 1.22 1.955 13.3

# series resistor, pass0 at its lower end on the pass0 track, in0 at its upper end
device sky130_fd_pr__res_high_po_0p69 series 26.8 19.3 l 4.2 guard 0
stack 26.8 [level 13.7 2] 3

# pass tracks
track pass pbias [level 13.7 0] {0}
track pass on1 [level 13.7 0] {13.42}
track pass on0 [level 13.7 0] {19.64}
track pass in1 [level 13.7 1]
track pass on0_b [level 13.7 1] {16.24}
track pass ask1_b [level 13.7 2] {7.38}
track pass pass0 [level 13.7 2] {26.8}
track pass on1_b [level 13.7 3] {21.58}
track pass y [level 13.7 4] {0}

# gate nets up from the logic band
riser 7.38 [level 0 0] [level 13.7 2]
riser 13.42 [level 0 2] [level 13.7 0]
riser 16.24 [level 0 3] [level 13.7 1]
riser 19.64 [level 0 1] [level 13.7 0]
riser 21.58 [level 0 1] [level 13.7 3]

# ---- rails, well and the vss join
rail p 0 27.6 -1.6
rail n 0 27.6 7.6
rail p 0 27.6 24.8
rect nwell 0 4.5 27.6 14.2

# join the two vss rails at the left side
# The extraction merges substrate taps, so only metal proves that the rails meet.
via1v 0.25 -1.6
via1v 0.25 24.8
rect m2 0.12 -1.6 0.38 24.8

# ---- MIMs on the NANDs' lower nodes, under the logic band
foreach {name x node} {cask0 3.4 4.3 cask1 11.0 9.58} {
    device sky130_fd_pr__cap_mim_m3_1 $name $x -4.4 w 4 l 4
    stack $node -0.42 3
    riser $node -0.42 -3.5 1
}

# bottom plates up to the vss rail
foreach x {1.9 12.5} {
    stack $x -1.6 3
    rect m3 [expr {$x - 0.25}] -2.3 [expr {$x + 0.25}] -1.6
}

# ---- ports and the probed inner nets
pin pd m3 0 [expr {[level 0 0] - 0.2}] 0.4 [expr {[level 0 0] + 0.2}]
pin sel m3 0 [expr {[level 0 1] - 0.2}] 0.4 [expr {[level 0 1] + 0.2}]
pin en m3 0 [expr {[level 0 2] - 0.2}] 0.4 [expr {[level 0 2] + 0.2}]
pin pbias m3 0 [expr {[level 13.7 0] - 0.2}] 0.4 [expr {[level 13.7 0] + 0.2}]
pin y m3 0 [expr {[level 13.7 4] - 0.2}] 0.4 [expr {[level 13.7 4] + 0.2}]
pin in0 m1 26.6 22.3 27.0 22.5
pin vdd m1 0 7.36 0.5 7.84
pin vss m1 0 -1.84 0.5 -1.36
foreach {name x k} {in1 4.0 1 on0 22.0 0 on0_b 22.0 1 on1 10.0 0 on1_b 12.0 3} {
    box ${x}um [level 13.7 $k]um ${x}um [level 13.7 $k]um
    label $name c m3
}

# write the layout
select top cell
gds write tmux.gds
quit -noprompt
