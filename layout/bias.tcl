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

# ibias from the diode drain to the resistor's lower end
via1 $drain 6
rect m2 [expr {$drain - 0.13}] -5.5 [expr {$drain + 0.13}] 6.13
rect m2 [expr {$drain - 0.13}] -5.5 10.13 -5.0
rect m2 9.87 -5.5 10.13 -1
via1 10 -1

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
rect m4 17.3 30.6 $right 31.4

# bottom-plate bus down to the ring
stack 17.5 [expr {$bottom - 1.1}] 4
rect m4 17.3 [expr {$bottom - 1.5}] $right [expr {$bottom - 0.7}]
rect m1 13.4 [expr {$bottom - 1.3}] 17.7 [expr {$bottom - 0.9}]

# ports
pin ibias m2 [expr {$drain - 0.13}] -5.5 [expr {$drain + 0.5}] -5.0
pin vbn m1 9.8 31 10.2 32
pin vss m1 1.085 10 1.315 11
pin vdd m1 1.0 36 2.0 37

# write the layout
select top cell
gds write bias.gds
quit -noprompt
