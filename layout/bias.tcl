# Crehold bias layout

source [file join [file dirname [info script]] draw.tcl]
crashbackups stop
drc off
set cell bias
load $cell

# diode, one tail unit, gate contacts on top only
device sky130_fd_pr__nfet_01v8 diode 4 15 w 20 l 2 nf 1 guard 0 botc 0
set drain [stripe 4 2 1 0]
set source [stripe 4 2 1 1]
gatebar 4 15 20 2 1 1
rect m1 [expr {$drain - 0.115}] 24.5 [expr {$drain + 0.245}] 25.39

# filter resistor, vbn at the top end
device sky130_fd_pr__res_high_po_0p69 filter 10 15 l 30 guard 0

# substrate ring around the diode and resistor
ring p 1.2 -3.5 13.5 33.5
rect m1 [expr {$source - 0.115}] -3.5 [expr {$source + 0.115}] 5.5

# diode from its drain to the resistor's lower end, across the power-down row
via1 $drain 6
rect m2 [expr {$drain - 0.13}] -5.5 [expr {$drain + 0.13}] 6.13
rect m2 [expr {$drain - 0.13}] -5.5 10.13 -5.0
rect m2 9.87 -5.5 10.13 -1
via1 10 -1

# ---- power-down row under the ring
# The nfets hang from the ring's lower side, which is their vss rail, and face the
# inverter's pfet across a channel.
proc level {edge k} {expr {$edge + 0.9 + 0.8 * $k}}

logic_row off n -8.1 -1 -3.5 {
    {xguard 2.4 4 0.5 vdd ibias guard 0}
    {xconnect 4.2 4 0.5 pdb guard diode -0.395}
    {xdiodeoff 5.8 0.42 0.5 pd diode vss 0.395}
    {xpdn 7.3 0.42 0.15 pd vss pdb -0.22}
    {xvbnoff 8.8 0.42 0.5 pd vss vbn -0.395}
}
logic_row off p -11.5 1 -13.0 {
    {xpdp 7.3 0.84 0.15 pd vdd pdb -0.22}
}
rail n 0.6 15.6 -13.0
rect nwell 0.6 -13.5 15.6 -11.0

# guard node between the two series devices
rect m1 2.68 -5.2 3.92 -4.97

# diode stripes up to the diode strap
foreach x {4.595 5.405} {
    via1v $x -7.92
    rect m2 [expr {$x - 0.13}] -7.92 [expr {$x + 0.13}] -5.25
}

# guard gate down its own lane to the vdd rail
rect m1 1.485 -8.535 2.515 -8.26
rect m1 1.485 -13.0 1.715 -8.26

# tracks, vbn out to its riser beside the ring
track off pd [level -11.5 0] {0.6}
track off pdb [level -11.5 1]
track off vbn [level -11.5 1] {15.0}
track off ibias [level -11.5 2] {0.6}
riser 15.0 [level -11.5 1] 31 1

# filter capacitor, two units, top plates at vbn
device sky130_fd_pr__cap_mim_m3_1 hold 45 15 w 22.27 l 22.27 nx 2 ny 1
lassign [bounds hold] left bottom right top
set pitch [expr {22.27 + 3.06}]
for {set unit 0} {$unit < 2} {incr unit} {
    set plate [expr {$left + $unit * $pitch}]
    set plate_top [expr {$plate + 0.2 + 22.27 / 2.0}]
    set plate_bottom [expr {$plate + 22.27 + 1.86 - 0.26}]
    rect m4 [expr {$plate_top - 0.26}] [expr {$top - 2}] [expr {$plate_top + 0.26}] 31.4
    rect m4 [expr {$plate_bottom - 0.26}] [expr {$bottom - 1.5}] [expr {$plate_bottom + 0.26}] [expr {$bottom + 1}]
}

# vbn from the resistor's upper end to the top-plate bus
via1 10 31
rect m2 9.87 30.87 17.63 31.13
stack 17.5 31 4
rect m4 14.8 30.6 $right 31.4

# bottom-plate bus down to the ring
stack 17.5 [expr {$bottom - 1.1}] 4
rect m4 17.3 [expr {$bottom - 1.5}] $right [expr {$bottom - 0.7}]
rect m1 13.4 [expr {$bottom - 1.3}] 17.7 [expr {$bottom - 0.9}]

# ports
pin ibias m3 0.6 [expr {[level -11.5 2] - 0.2}] 1.0 [expr {[level -11.5 2] + 0.2}]
pin pd m3 0.6 [expr {[level -11.5 0] - 0.2}] 1.0 [expr {[level -11.5 0] + 0.2}]
pin diode m2 6.0 -5.5 6.5 -5.0
pin vbn m1 9.8 31 10.2 32
pin vss m1 1.085 10 1.315 11
pin vdd m1 0.6 -13.24 1.1 -12.76

# write the layout
select top cell
gds write bias.gds
quit -noprompt
