# Crehold phase generator layout

source [file join [file dirname [info script]] draw.tcl]
crashbackups stop
drc off
gds read phasegen_driver.gds
set cell phasegen
load $cell

# y of track k in a channel that starts at edge
proc level {edge k} {expr {$edge + 0.9 + 0.8 * $k}}

# ---- logic band: nfets under the channel at 0, pfets over it at 6.6
# Each column pairs a pfet over an nfet with the same gate. The drivers sit in the band
# between the gates they serve, with their rails in line and their inputs on track 1.
logic_row logic n 0 1 -2.6 {
    {mhn1 1.0 0.42 0.15 hold_req vss hold_b -0.22}
    {mhn2 2.32 0.42 0.15 pd vss hold_b -0.66}
    {mtn1 3.64 2 0.15 clk trk_n trk_b -0.66}
    {mtn2 4.96 2 0.15 hold_b vss trk_n -0.22}
    {man2 15.3 0.84 0.15 p1e vss acq_n -0.22}
    {man1 16.8 0.42 1 reset_done acq_n acq_b -0.22}
    {min 18.3 0.42 0.15 acq_b vss acq -0.22}
    {m1n1 19.62 0.42 0.15 acq_b vss g1 -0.22}
    {m1n2 20.94 0.42 0.15 p2 vss g1 -0.66}
    {m2n1 31.1 0.42 0.15 acq vss g2 -0.22}
    {m2n2 32.42 0.42 0.15 p1 vss g2 -0.66}
}
logic_row logic p 6.6 -1 9.2 {
    {mhp1 1.0 0.84 0.15 hold_req vdd hold_p -0.22}
    {mhp2 2.32 0.84 0.15 pd hold_p hold_b -0.66}
    {mtp1 3.64 2 0.15 clk vdd trk_b -0.66}
    {mtp2 4.96 2 0.15 hold_b vdd trk_b -0.22}
    {map1 15.3 0.84 0.15 p1e vdd acq_b -0.22}
    {map2 16.8 0.84 0.15 reset_done vdd acq_b -0.22}
    {mip 18.3 0.84 0.15 acq_b vdd acq -0.22}
    {m1p1 19.62 2 0.15 acq_b vdd g1_n -0.22}
    {m1p2 20.94 1 0.15 p2 g1_n g1 -0.66}
    {m2p1 31.1 2 0.15 acq vdd g2_n -0.22}
    {m2p2 32.42 1 0.15 p1 g2_n g2 -0.66}
}

# drivers for p1e, p1 and p2
place phasegen_driver xdrve 5.5 0
place phasegen_driver xdrv1 21.3 0
place phasegen_driver xdrv2 32.7 0

# rails between the drivers, whose own rails fill the gaps
foreach {left right} {0 5.5 14.8 21.3 30.6 32.7} {
    rail p $left $right -2.6
    rail n $left $right 9.2
}

# logic tracks
track logic trk_n [level 0 0] {4.0}
track logic acq_n [level 0 0] {15.8}
track logic hold_b [level 0 2]
track logic acq_b [level 0 2]
track logic trk_b [level 0 1] {4.6 5.5}
track logic reset_done [level 0 3] {16.0}
track logic g1 [level 0 1] {21.3}
track logic g2 [level 0 1] {32.7}
track logic hold_p [level 0 3]
track logic g1_n [level 0 3] {21.2}
track logic g2_n [level 0 3] {31.76}
track logic clk [level 0 1] {0}
track logic p1e [level 0 6] {2.6 6.72}
track logic p1 [level 0 4] {30.255}
track logic pd [level 0 5] {0}
track logic acq [level 0 5]
track logic hold_req [level 0 6] {0}
track logic p2 [level 0 6] {41.655}

# phases fed back from the drivers' outputs, over the output pfets' drains
foreach {x k} {6.72 6 30.255 4 41.655 6} {
    rect m2 [expr {$x - 0.13}] 3.3 [expr {$x + 0.13}] [level 0 $k]
    via2 $x [level 0 $k]
}

# ---- delay band: pfets over the shared vdd rail up to 13.8, nfets from 21.2
# The three 4/4 um mirror devices stand together, the comparator's fingers run
# c1 c2 c2 c1 under their matched loads, and the ramp's switches sit beside them.
logic_row delay p 13.8 1 9.2 {
    {mppark 1.0 0.42 0.15 p1e source vdd 0.22}
    {mpsource 4.0 4 4 pbias source vdd 0}
    {mpdiode 9.0 4 4 pbias vdd pbias 0}
    {mpcopy 14.0 4 4 pbias vdd nbias 0}
    {mpstop 17.3 0.42 0.15 reset_done source charge -0.66}
    {mpswitch 18.84 0.42 0.15 trk_b charge delay -0.66}
    {mcl1 20.4 2 1 c1 c1 vdd 0}
    {mcl2 22.3 2 1 c1 vdd c2 0}
    {mbp 25.6 0.42 0.15 c2 delay_b vdd 0.22}
    {msp 26.92 2 0.15 delay_b reset_done vdd 0.22}
}
logic_row delay n 21.2 -1 23.8 {
    {mndiode 8.4 2 2 nbias nbias vss 0}
    {mtail 11.3 2 2 nbias vss ctail 0}
    {mempty 15.2 0.42 2 trk_b delay vss 0}
    {mc1a 18.5 2 1 delay c1 ctail 0}
    {mc2a 20.4 2 1 vcm ctail c2 0}
    {mc2b 22.3 2 1 vcm c2 ctail 0}
    {mc1b 24.2 2 1 delay ctail c1 0}
    {mbn 27.6 0.42 4 c2 delay_b vss 0}
    {msn 30.6 0.42 0.15 delay_b reset_done vss 0.22}
}
rail p 0 42.0 23.8
rect nwell 0 6.1 42.0 14.3

# delay tracks
track delay source [level 13.8 0]
track delay c2 [level 13.8 0]
track delay pbias [level 13.8 1] {0 1.855}
track delay charge [level 13.8 1]
track delay delay_b [level 13.8 1]
track delay p1e [level 13.8 2] {2.6}
track delay trk_b [level 13.8 2] {4.6}
track delay delay [level 13.8 3] {33.0}
track delay c1 [level 13.8 4]
track delay ctail [level 13.8 5]
track delay nbias [level 13.8 6]
track delay vcm [level 13.8 6] {42.0}
track delay reset_done [level 13.8 7] {16.0}

# nets between the bands
riser 2.6 [level 0 6] [level 13.8 2]
riser 4.6 [level 0 1] [level 13.8 2]
riser 16.0 [level 0 3] [level 13.8 7]

# ---- reference chain: ten 20/2 um units in one row, pbias at the left end
for {set unit 0} {$unit < 10} {incr unit} {
    set x [expr {3.0 + 3 * $unit}]
    device sky130_fd_pr__nfet_01v8 mref$unit $x 34.4 w 20 l 2 nf 1 guard 0 botc 0
    if {$unit < 9} {rect m1 [expr {$x + 1.03}] 24.4 [expr {$x + 1.97}] 44.4}
}
rect m1 31.03 23.8 31.26 24.4
rect m1 2.0 44.61 31.0 44.79

# substrate ring, the delay band's vss rail as its lower side
# The sides start 0.1 um above the rail, so their diffusion joins it while their contacts
# stay 0.17 um clear of the rail's own.
tapline p 1.21 23.9 1.21 45.5
tapline p 31.79 23.9 31.79 45.5
tapline p 1.21 45.5 31.79 45.5

# pbias up to the chain's drain, diode out through the top
riser 1.855 [level 13.8 1] 25.0 1
stack 1.855 25.0 4
via1v 18.0 44.7
rect m2 17.87 44.7 18.13 46.3

# ---- MIMs
# delay MIM over the delay band, as far from the drivers as the cell allows
device sky130_fd_pr__cap_mim_m3_1 cd 36.5 27.9 w 6.4 l 6.4
riser 33.0 [level 13.8 3] 26.0 1
stack 39.5 23.8 3
rect m3 39.25 23.8 39.75 24.7

# series-node MIMs under their stacks
# Each plate keeps 1.34 um from the next MIM's metal3, and the phase outputs pass between
# them. The g1_n and g2_n MIMs sit under their drivers, reached by metal4 jogs.
foreach {name x node y} {
    ctrkn 3.45 4.0 0 cacqn 17.6 15.8 0 cg1n 26.2 21.2 3 cg2n 37.5 31.76 3
} {
    device sky130_fd_pr__cap_mim_m3_1 $name $x -5.4 w 4 l 4
    riser $node [level 0 $y] -4.5 1
}
rect m4 21.2 -4.7 24.0 -4.3
rect m4 31.76 -4.7 35.5 -4.3

# bottom plates up to the vss rail
foreach x {1.5 18.8 27.0 38.0} {
    stack $x -2.6 3
    rect m3 [expr {$x - 0.25}] -3.3 [expr {$x + 0.25}] -2.6
}

# join the two vss rails, in metal2 at the left and metal4 between two MIMs
# Metal3 at the logic band's rail must stay 1.2 um from every MIM's bottom plate.
via1v 0.25 -2.6
via1v 0.25 23.8
rect m2 0.12 -2.6 0.38 23.8
stack 10.5 -2.6 4
stack 10.5 23.8 4
rect m4 10.3 -2.8 10.7 24.0

# ---- ports
foreach {name x} {p1eb 14.455 p1e 6.72 p1 30.255 p1b 22.52 p2 41.655 p2b 33.92} {
    rect m2 [expr {$x - 0.13}] -7.8 [expr {$x + 0.13}] -0.2
    pin $name m2 [expr {$x - 0.13}] -7.8 [expr {$x + 0.13}] -7.3
}
pin clk m3 0 1.5 0.4 1.9
pin pd m3 0 4.7 0.4 5.1
pin hold_req m3 0 5.5 0.4 5.9
pin pbias m3 0 15.3 0.4 15.7
pin vcm m3 41.6 19.3 42.0 19.7
pin diode m2 17.87 45.8 18.13 46.3
pin vdd m1 0 8.96 0.5 9.44
pin vss m1 0 -2.84 0.5 -2.36

# write the layout
select top cell
gds write phasegen.gds
quit -noprompt
