# Crehold flip-around network layout

source [file join [file dirname [info script]] draw.tcl]
crashbackups stop
drc off
gds read bootsw.gds
set cell fliparound
load $cell

# ---- sampling capacitor
# Two equal units, the left one mirrored, so both top plates (x) meet in the middle
# and one metal4 bridge joins them. The bottom plates (b) join on metal3 under it.
set unit 22.27
device sky130_fd_pr__cap_mim_m3_1 xcs1 -12.565 0 w $unit l $unit
device sky130_fd_pr__cap_mim_m3_1 xcs2 12.565 0 w $unit l $unit
mirror xcs1
lassign [bounds xcs2] left bottom right top
rect m4 -0.9 -10.94 0.9 10.94
rect m3 -0.6 $bottom 0.6 $top

# ---- switches
# One drawn bootsw placed three times, b over its plate: S_rst over the bridge,
# S_in and S_flip over the outer halves of the bottom plates.
set row 12.9
set pitch 22.7
set main_x 9.0
foreach {name offset} {xsin -1 xsrst 0 xsflip 1} {
    box 0um 0um 0um 0um
    getcell bootsw child 0 0 parent [expr {$offset * $pitch - $main_x}]um ${row}um
    identify $name
    select clear
}

# b of each switch down to its plate
# S_rst reaches the top plates on metal4, S_in and S_flip the bottom plates on metal3.
set b_strap [expr {$row + 0.7}]
stack 0 $b_strap 4 2
rect m4 -0.25 10.5 0.25 $b_strap
foreach x [list [expr {-$pitch}] $pitch] {
    via2 $x $b_strap
    rect m3 [expr {$x - 0.15}] 11.0 [expr {$x + 0.15}] $b_strap
}

# ---- shared lines
# The substrate taps of the three switches join into one vss line between Cs and
# every phase line.
set tap_y $row
foreach offset {-1 0} {
    set left [expr {$offset * $pitch - $main_x + 20.815}]
    set right [expr {($offset + 1) * $pitch - $main_x + 0.685}]
    rect m1 $left [expr {$tap_y - 0.115}] $right [expr {$tap_y + 0.115}]
}

# vout joins the a straps of S_rst and S_flip
set a_y [expr {$row + 5.3}]
set vout_left [expr {-$main_x + 21.3}]
set vout_right [expr {$pitch - $main_x + 0.1}]
rect m2 $vout_left [expr {$a_y - 0.15}] $vout_right [expr {$a_y + 0.15}]

# vdd joins the three supply pins above the capacitors
# The line keeps 1.34 um from Cboot's plate, so the pins rise past the cells.
set vdd_y [expr {$row + 22.05}]
set vdd_x [expr {21.0 - $main_x}]
foreach offset {-1 0 1} {
    set x [expr {$vdd_x + $offset * $pitch}]
    rect m2 [expr {$x - 0.15}] [expr {$row + 21.2}] [expr {$x + 0.15}] [expr {$vdd_y + 0.2}]
    via2 $x $vdd_y
}
rect m3 [expr {$vdd_x - $pitch - 0.19}] [expr {$vdd_y - 0.15}] [expr {$vdd_x + $pitch + 0.19}] [expr {$vdd_y + 0.15}]

# ---- ports
# The phase lines end above the vdd line, at the top edge.
set top_edge [expr {$row + 22.9}]
foreach {offset on onb} {-1 p1 p1b 0 p1e p1eb 1 p2 p2b} {
    set x [expr {$offset * $pitch - $main_x}]
    pin $on m2 [expr {$x + 0.2}] [expr {$row + 21.2}] [expr {$x + 0.5}] $top_edge
    pin $onb m2 [expr {$x + 0.85}] [expr {$row + 21.2}] [expr {$x + 1.15}] $top_edge
}
set vin_x [expr {-$pitch - $main_x}]
pin vin m2 [expr {$vin_x + 0.1}] [expr {$a_y - 0.15}] [expr {$vin_x + 1.1}] [expr {$a_y + 0.15}]
pin vout m2 $vout_left [expr {$a_y - 0.15}] $vout_right [expr {$a_y + 0.15}]
pin x m4 -0.9 -10.94 0.9 -9.94
pin b m3 [expr {-$pitch - 0.15}] 11.0 [expr {-$pitch + 0.15}] 12.0
pin vdd m3 -0.5 [expr {$vdd_y - 0.15}] 0.5 [expr {$vdd_y + 0.15}]
pin vss m1 [expr {-$main_x + 0.1}] [expr {$tap_y - 0.115}] [expr {-$main_x + 0.6}] [expr {$tap_y + 0.115}]

# write the layout
select top cell
gds write fliparound.gds
quit -noprompt
