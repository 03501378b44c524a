# Crehold bootstrapped switch layout

source [file join [file dirname [info script]] draw.tcl]
crashbackups stop
drc off
set cell bootsw
load $cell

# strap heights: source and drain nets below the device row, gate nets above it
# g lies between mid and top, which rise with it as the switch closes.
set straps [dict create a 5.3 bot 5.9 pg 6.5 vdd 7.1 mid 7.7 g 8.3 top 8.9]
set gates [dict create on 11.6 vdd 12.2 onb 12.8 pg 13.4]
set row 9.9
set right_edge 21.3
set top_edge 21.6

# ---- main switch
# Four single 2.5 um fingers, mirrored in pairs as b|a a|b b|a a|b, so each gate has its
# contact above and one bar joins them. Metal1 covers only the upper 40 % of an a stripe
# and the lower 40 % of a b stripe, so the stripes of S_rst face each other in local
# interconnect alone, which puts 0.95 fF between X and vout instead of 1.8 fF.
set main_x 9.0
set main_y 2.9
set first [expr {$main_x - 1.5}]
for {set k 0} {$k < 4} {incr k} {
    device sky130_fd_pr__nfet_01v8 main$k [expr {$first + $k}] $main_y w 2.5 l 0.15 nf 1 guard 0 \
        botc 0 viadrn -40 viasrc +40
    if {$k % 2 == 0} {mirror main$k}
}
rect m1 [expr {$first - 0.145}] [expr {$main_y + 1.46}] [expr {$first + 3.145}] [expr {$main_y + 1.64}]

# land a up on its strap and b down on its own
# Stripes of one net that face each other are bridged and share a via.
set a_strap [dict get $straps a]
set b_strap 0.7
foreach x [list [expr {$first + 0.5}] [expr {$first + 2.5}]] {
    rect m1 [expr {$x - 0.395}] [expr {$main_y + 0.62}] [expr {$x + 0.395}] [expr {$main_y + 0.98}]
    via1v $x [expr {$main_y + 0.8}]
    rect m2 [expr {$x - 0.13}] [expr {$main_y + 0.8}] [expr {$x + 0.13}] [expr {$a_strap + 0.15}]
}
rect m1 [expr {$main_x - 0.395}] [expr {$main_y - 0.98}] [expr {$main_x + 0.395}] [expr {$main_y - 0.62}]
foreach x [list [expr {$first - 0.22}] $main_x [expr {$first + 3.22}]] {
    via1v $x [expr {$main_y - 0.8}]
    rect m2 [expr {$x - 0.13}] [expr {$b_strap - 0.15}] [expr {$x + 0.13}] [expr {$main_y - 0.8}]
}

# feed the gate from the middle of the upper bar
# One column rises from the bar to the g strap, which the row's g devices reach from
# above.
rect m1 [expr {$main_x - 0.115}] [expr {$main_y + 1.46}] [expr {$main_x + 0.115}] [dict get $straps g]
via1v $main_x [dict get $straps g]
set reach [dict create a [list 0.1 $right_edge] g [list $main_x]]
set gate_reach [dict create]

# ---- bootstrap devices
# One row. Source and drain stubs run down to the straps. The devices on g sit together
# beside the column, because every femtofarad on g shares Cboot's charge and lowers
# the boost. The two gated by g take their contact below, straight onto the g strap,
# and their stripes step out around it.
set devices {
    xpgbalance nfet 2.15  1.5  pg  pg  onb
    xpgdown    nfet 3.65  1    pg  bot on
    xgateoff   nfet 5.15  1    bot mid onb
    xfollow    nfet 6.65  1    a   bot g
    xcascode   nfet 8.15  1    mid g   vdd
    xgateon    pfet 9.85  2    g   top pg
    xcharge    pfet 11.35 1    top vdd g
    xpgreset   pfet 15.7  0.42 vdd pg  on
    xbottom    nfet 17.2  1    bot vss onb
    xlift      nfet 18.7  1    bot a   on
}
foreach {name kind x width left right gate} $devices {
    set low [expr {$row - $width / 2.0}]
    if {$gate eq "g"} {
        device sky130_fd_pr__${kind}_01v8 $name $x $row w $width l 0.15 nf 1 guard 0 topc 0
        set stripes [list [expr {$x - 0.55}] [expr {$x + 0.55}]]
        rect m1 [expr {$x - 0.665}] $low [expr {$x - 0.105}] [expr {$low + 0.23}]
        rect m1 [expr {$x + 0.105}] $low [expr {$x + 0.665}] [expr {$low + 0.23}]
        set top_of_stub [expr {$low + 0.23}]
    } else {
        device sky130_fd_pr__${kind}_01v8 $name $x $row w $width l 0.15 nf 1 guard 0 botc 0
        set stripes [list [expr {$x - 0.22}] [expr {$x + 0.22}]]
        set top_of_stub $low
    }
    foreach net [list $left $right] stripe $stripes {
        if {$net eq "vss"} {
            rect m1 [expr {$stripe - 0.115}] 0 [expr {$stripe + 0.115}] $top_of_stub
            continue
        }
        set y [dict get $straps $net]
        rect m1 [expr {$stripe - 0.115}] $y [expr {$stripe + 0.115}] $top_of_stub
        via1v $stripe $y
        dict lappend reach $net $stripe
    }

    # gate stub from the contact to its strap
    if {$gate eq "g"} {
        set y [dict get $straps g]
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$low - 0.3}]
        via1v $x $y
        dict lappend reach g $x
    } else {
        set pad [expr {$row + $width / 2.0 + 0.25}]
        set y [dict get $gates $gate]
        rect m1 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] $y
        via1v $x $y
        dict lappend gate_reach $gate $x
    }
}

# ---- wells
# Cboot's top plate carries the well of the charge and gate-on devices, so it sits
# apart from the reset device's well at vdd.
rect nwell 9.3 8.72 12.6 11.1
rect nwell 14.1 8.95 16.4 11.3

foreach {x net} {12.3 top 14.7 vdd} {
    tapline n $x 9.3 $x 10.7
    set y [dict get $straps $net]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] 9.3
    via1v $x $y
    dict lappend reach $net $x
}

# substrate tap along the bottom, towards Cs
tapline p 0.8 0 [expr {$right_edge - 0.6}] 0

# ---- nets on both sides of the row
# pg and vdd reach gates above the row and stripes below it, joined in free columns.
foreach {net x} {pg 13.45 vdd 20.3} {
    rect m1 [expr {$x - 0.115}] [dict get $straps $net] [expr {$x + 0.115}] [dict get $gates $net]
    via1v $x [dict get $straps $net]
    via1v $x [dict get $gates $net]
    dict lappend reach $net $x
    dict lappend gate_reach $net $x
}

# ---- capacitors
# The divider sits over the straps beside the column, mirrored so that its top plate
# faces the g strap. The metal3 landing on g keeps 1.34 um from its plate.
device sky130_fd_pr__cap_mim_m3_1 cdivide 3.44 6.85 w 3.8 l 3.8
mirror cdivide

# Cboot reaches down over the row, as close to the top landing as its 1.34 um allows.
device sky130_fd_pr__cap_mim_m3_1 cboot 14.93 15.5 w 10 l 10

# g from the divider's top plate to the g strap
set g_landing 7.7
rect m4 5.6 [expr {[dict get $straps g] - 0.25}] [expr {$g_landing + 0.25}] [expr {[dict get $straps g] + 0.25}]
stack $g_landing [dict get $straps g] 4 2
dict lappend reach g $g_landing

# bot from both bottom plates down to its strap
via2 1.6 [dict get $straps bot]
dict lappend reach bot 1.6
rect m3 15.85 [dict get $straps bot] 16.15 10.4
via2 16.0 [dict get $straps bot]
dict lappend reach bot 16.0

# top from Cboot's top plate down to its strap
rect m4 10.35 [dict get $straps top] 10.85 11.0
stack 10.6 [dict get $straps top] 4 2
dict lappend reach top 10.6

# ---- straps
dict for {net xs} $reach {
    set y [dict get $straps $net]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.15}]
}
dict lappend gate_reach on 0.35
dict lappend gate_reach onb 1.0
dict lappend gate_reach vdd [expr {$right_edge - 0.3}]
dict for {net xs} $gate_reach {
    set y [dict get $gates $net]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

# ---- ports
# The phase inputs and vdd rise to the top edge, a runs across the cell, b and vss
# face Cs below.
set vdd_x [expr {$right_edge - 0.3}]
rect m2 0.2 [dict get $gates on] 0.5 $top_edge
rect m2 0.85 [dict get $gates onb] 1.15 $top_edge
rect m2 [expr {$vdd_x - 0.15}] [dict get $gates vdd] [expr {$vdd_x + 0.15}] $top_edge
pin on m2 0.2 [expr {$top_edge - 1}] 0.5 $top_edge
pin onb m2 0.85 [expr {$top_edge - 1}] 1.15 $top_edge
pin vdd m2 [expr {$vdd_x - 0.15}] [expr {$top_edge - 1}] [expr {$vdd_x + 0.15}] $top_edge
pin a m2 0.1 [expr {$a_strap - 0.15}] 1.1 [expr {$a_strap + 0.15}]
pin b m2 [expr {$first - 0.35}] [expr {$b_strap - 0.15}] [expr {$first + 3.35}] [expr {$b_strap + 0.15}]
pin vss m1 5 -0.115 6 0.115

# inner nets
foreach net {g top bot pg mid} {
    set y [dict get $straps $net]
    set x [expr {([tcl::mathfunc::min {*}[dict get $reach $net]] + [tcl::mathfunc::max {*}[dict get $reach $net]]) / 2.0}]
    box ${x}um ${y}um ${x}um ${y}um
    label $net c m2
}

# write the layout
select top cell
gds write bootsw.gds
quit -noprompt
