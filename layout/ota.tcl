# Crehold OTA layout

source [file join [file dirname [info script]] draw.tcl]
crashbackups stop
drc off
set cell ota
load $cell

# draw a vertical via1 landing on each listed stripe at its net's strap
proc land {stripes nets straps} {
    foreach x $stripes net $nets {
        if {[dict exists $straps $net]} {via1 $x [dict get $straps $net]}
    }
}

# ---- PMOS mirror groups
# Each composite is split into two five-finger halves. The first half holds the
# source unit, so its stripes run vdd, mid, drain, mid, drain, mid. The halves are
# placed A B C D D C B A, so the diode composite A and the outputs share one centroid.
# A well tap runs down the middle of the row, because the 60 um fingers would
# otherwise sit more than 15 um from a tap.
proc pmos_group {x0 step diode output} {
    set first {vdd mid drain mid drain mid}
    set second {mid drain mid drain mid drain}
    set order {{A 1} {B 1} {C 1} {D 1} {D 2} {C 2} {B 2} {A 2}}
    set straps [dict create vdd 84 A 76 B 68 C 60 D 52 $output 44 $diode 36]
    set reach [dict create]

    # place the halves and land their stripes
    set index 0
    foreach half $order {
        lassign $half letter part
        set x [expr {$x0 + $index * $step + ($index >= 4 ? 2 : 0)}]
        device sky130_fd_pr__pfet_01v8 p${diode}_$index $x 60 w 60 l 0.5 nf 5 guard 0
        set roles [expr {$part == 1 ? $first : $second}]
        for {set k 0} {$k <= 5} {incr k} {
            set role [lindex $roles $k]
            switch $role {
                vdd {set net vdd}
                mid {set net $letter}
                drain {set net [expr {$letter eq "A" ? $diode : $output}]}
            }
            set stripe [stripe $x 0.5 5 $k]
            via1 $stripe [dict get $straps $net]
            dict lappend reach $net $stripe
        }
        incr index
    }

    # well tap between the gate bars, tied to the vdd strap
    set middle [expr {$x0 + 3.5 * $step + 1}]
    tapline n $middle 30.3 $middle 89.7
    via1 $middle 84

    # straps across the stripes they join
    dict for {net xs} $reach {
        set y [dict get $straps $net]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.25}]
    }
    return $straps
}

# P1 carries n1 (diode) and out, P2 carries n2 (diode) and n3
set left [pmos_group -44.5 5 n1 out]
set right [pmos_group 7.5 5 n2 n3]

# gate bars above and below each row, joined at the inner end to the diode strap
foreach {start end inner} {-47 -3.85 -4 3.85 47 4} {
    rect m1 [expr {min($start, $end)}] 90.21 [expr {max($start, $end)}] 90.39
    rect m1 [expr {min($start, $end)}] 29.61 [expr {max($start, $end)}] 29.79
    rect m1 [expr {$inner - 0.15}] 29.61 [expr {$inner + 0.15}] 90.39
    via1 $inner 36
}
rect m2 -6 35.75 -3.87 36.25
rect m2 3.87 35.75 7.2 36.25

# well rings, vdd strap to both sides
ring n -49 27.5 -3 92.5
ring n 3 27.5 49 92.5
foreach x {-49 -3 3 49} {via1 $x 84}
rect m2 -49 83.75 -3 84.25
rect m2 3 83.75 49 84.25
rect m1 -3 83.885 3 84.115

# outputs out and n3 leave the groups sideways
rect m2 -54.63 43.75 -38 44.25
rect m2 39 43.75 54.63 44.25

# ---- input pair
# Ten fingers: dummy A B B A A B B A dummy, A on inp with drains on n1, B on inn
# with drains on n2. Shared stripes carry n1 n1 tail n2 tail n1 tail n2 tail n1 n1.
device sky130_fd_pr__nfet_01v8 pair 0 0 w 15 l 0.5 nf 10 guard 0
set fingers {dummy A B B A A B B A dummy}
set nets {n1 n1 tail n2 tail n1 tail n2 tail n1 n1}
set straps [dict create n1 4 n2 0 tail -4]
set reach [dict create]
for {set k 0} {$k <= 10} {incr k} {
    set net [lindex $nets $k]
    set x [stripe 0 0.5 10 $k]
    via1 $x [dict get $straps $net]
    dict lappend reach $net $x
}
dict for {net xs} $reach {
    set y [dict get $straps $net]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.25}]
}

# gates: A through the top contacts, B through the bottom ones, dummies to the ring
for {set k 0} {$k < 10} {incr k} {
    set x [expr {([stripe 0 0.5 10 $k] + [stripe 0 0.5 10 [expr {$k + 1}]]) / 2.0}]
    switch [lindex $fingers $k] {
        A {via1 $x 7.8}
        B {via1 $x -7.8}
        dummy {rect m1 [expr {$x - 0.115}] 7.66 [expr {$x + 0.115}] 10}
    }
}
rect m2 -7.5 7.65 2.895 7.95
rect m2 -2.105 -7.95 8 -7.65
ring p -6 -10 6 10

# n1 and n2 rise to the diode straps, tail drops to the tail
rect m2 -9.15 3.75 -3.82 4.25
rect m2 -9.15 3.75 -8.85 36.25
rect m2 1.45 -0.25 9.15 0.25
rect m2 8.85 -0.25 9.15 36.25
rect m2 -5.14 -4.25 -2.24 -3.75

# ---- tail, five units in one row, gates on the bottom contacts
device sky130_fd_pr__nfet_01v8 tail 0 -22 w 20 l 2 nf 5 guard 0 topc 0
set nets {tail vss tail vss tail vss}
set straps [dict create tail -16 vss -28]
for {set k 0} {$k <= 5} {incr k} {
    via1 [stripe 0 2 5 $k] [dict get $straps [lindex $nets $k]]
}
rect m2 -5.855 -16.25 3.565 -15.75
rect m2 -7.5 -28.25 7.5 -27.75
foreach x {-7.5 7.5} {via1 $x -28}
gatebar 0 -22 20 2 5 -1
ring p -7.5 -35 7.5 -11
via2 -5 -4
via2 -5 -16
rect m3 -5.15 -16 -4.85 -4

# substrate rings joined
rect m1 -6.115 -11 -5.885 -10
rect m1 -7.615 -44.5 -7.385 -35

# ---- NMOS mirror
# Six composites of twelve fingers, each split into a half with the source unit
# (vss, mid, drain, mid, drain, mid, drain) and one of six drain units.
# Halves run A B C D E F F E D C B A, A C E the diodes on n3 and B D F the sinks on out.
# The drains land on metal2 straps over the row. The mid stripes run down to six
# metal2 tracks under the row, which the vss stripes cross on their way to the ring.
set tracks [dict create A -53.2 B -53.9 C -54.6 D -55.3 E -56.0 F -56.7]
set straps [dict create out -51 n3 -49]
set first {vss mid drain mid drain mid drain}
set second {mid drain mid drain mid drain mid}
set order {{A 1} {B 1} {C 1} {D 1} {E 1} {F 1} {F 2} {E 2} {D 2} {C 2} {B 2} {A 2}}
set reach [dict create]
set index 0
foreach half $order {
    lassign $half letter part
    set x [expr {-46.75 + 8.5 * $index}]
    device sky130_fd_pr__nfet_01v8 n_$index $x -50 w 4 l 1 nf 6 guard 0 botc 0
    set roles [expr {$part == 1 ? $first : $second}]
    for {set k 0} {$k <= 6} {incr k} {
        set stripe [stripe $x 1 6 $k]
        switch [lindex $roles $k] {
            vss {rect m1 [expr {$stripe - 0.115}] -58.5 [expr {$stripe + 0.115}] -51.9}
            mid {
                set y [dict get $tracks $letter]
                rect m1 [expr {$stripe - 0.115}] $y [expr {$stripe + 0.115}] -51.9
                via1 $stripe $y
                dict lappend reach $letter $stripe
            }
            drain {
                set net [expr {$letter in {A C E} ? "n3" : "out"}]
                via1 $stripe [dict get $straps $net]
                dict lappend reach $net $stripe
            }
        }
    }
    incr index
}
dict for {net xs} $reach {
    set y [expr {[dict exists $tracks $net] ? [dict get $tracks $net] : [dict get $straps $net]}]
    set half [expr {[dict exists $tracks $net] ? 0.15 : 0.25}]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + $half}]
}

# gate bar to the n3 strap, n3 and out out through the ring
rect m1 -50.8 -47.79 51.45 -47.61
rect m1 51.15 -49.13 51.45 -47.61
via1 51.3 -49
rect m2 49 -49.25 54.65 -48.75
rect m2 -54.65 -51.25 -39 -50.75
ring p -52.5 -58.5 52.5 -44.5

# risers: out on the left, n3 on the right
rect m2 -54.65 -51.25 -54.35 49.3
rect m2 54.35 -49.25 54.65 44.25

# ---- compensation, Cc of nine units with its bottom plate on cz, Rz below it
# Cc sits left of the mirrors, so nothing of the pair or the mirror nodes runs under
# its bottom plate. Its top plate carries out.
set width 29.83
set pitch [expr {$width + 3.06}]
device sky130_fd_pr__cap_mim_m3_1 cc -105 0 w $width l $width nx 3 ny 3
lassign [bounds cc] cleft cbottom cright ctop
for {set column 0} {$column < 3} {incr column} {
    set plate [expr {$cleft + $column * $pitch}]
    set top_plate [expr {$plate + 0.2 + $width / 2.0}]
    set bottom_plate [expr {$plate + $width + 1.86 - 0.26}]
    rect m4 [expr {$top_plate - 0.26}] [expr {$ctop - 2}] [expr {$top_plate + 0.26}] [expr {$ctop + 2.5}]
    rect m4 [expr {$bottom_plate - 0.26}] [expr {$cbottom - 2.5}] [expr {$bottom_plate + 0.26}] [expr {$cbottom + 1}]
}
rect m4 $cleft [expr {$ctop + 1.5}] -54.2 [expr {$ctop + 2.5}]
rect m4 $cleft [expr {$cbottom - 2.5}] $cright [expr {$cbottom - 1.5}]
stack -54.5 [expr {$ctop + 2}] 4
stack -105 [expr {$cbottom - 2}] 4

# Rz, cz at the top end, vss at the bottom end
device sky130_fd_pr__res_high_po_5p73 rz -105 -64 l 13 guard 0
rect m2 -105.13 -56.63 -104.87 [expr {$cbottom - 2}]
via1 -105 -56.5
ring p -109 -75 -101 -53
rect m1 -105.3 -75 -104.7 -71.5
rect m1 -101 -75.115 -52.385 -74.885
rect m1 -52.615 -75 -52.385 -58.5

# ---- ports and inner nets
pin inp m2 -7.5 7.65 -6.5 7.95
pin inn m2 7 -7.95 8 -7.65
pin out m2 -54.65 0 -54.35 1
pin vbn m1 -4 -32.39 -3 -32.21
pin vdd m1 -49.115 60 -48.885 61
pin vss m1 -6.115 0 -5.885 1
foreach {name layer x y} {n1 m2 -9 20 n2 m2 9 20 n3 m2 54.5 0 tail m3 -5 -10 cz m2 -105 -53} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# write the layout
select top cell
gds write ota.gds
quit -noprompt
