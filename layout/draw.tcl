# Crehold layout drawing procedures

# paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vias centred on a point, with the kit's enclosures
proc via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

# via1 from a vertical metal1 stub onto a horizontal metal2 strap
# The wider enclosures run along each wire, so the landing stays 0.26 um wide
# across a stripe next to its neighbour.
proc via1v {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    box grow n -0.05um
    box grow s -0.05um
    box grow e 0.05um
    box grow w 0.05um
    paint m2
}

proc via2 {x y} {
    box [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc via3 {x y} {
    box [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

# stack from metal1 (or the given bottom metal) up to the given metal
# The metal3 square keeps the landing above the minimum area.
proc stack {x y top {bottom 1}} {
    if {$bottom <= 1} {via1 $x $y}
    if {$top >= 3 && $bottom <= 2} {
        via2 $x $y
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    if {$top >= 4} {via3 $x $y}
}

# place a kit device with its gate area (or its outline) centred on a point
# The generator centres its outline, which a missing gate contact makes lopsided,
# so a transistor is placed by the gate layer of its own cell.
proc device {type name x y args} {
    set parameters [sky130::${type}_defaults]
    foreach {key value} $args {dict set parameters $key $value}
    box 0um 0um 0um 0um
    if {[magic::gencell sky130::$type $name {*}$parameters] != 0} {
        error "gencell $type $name failed"
    }

    # find the centre in the device's own cell
    set child [instance list celldef $name]
    load $child
    select top cell
    set outline [box values]
    set centre [list [expr {([lindex $outline 0] + [lindex $outline 2]) / 2.0}] \
                    [expr {([lindex $outline 1] + [lindex $outline 3]) / 2.0}]]
    if {[string match *fet* $type]} {
        select clear
        box values {*}$outline
        select area [expr {[string match *pfet* $type] ? "pfet" : "nfet"}]
        set gate [select bbox]
        set centre [list [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}] \
                        [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]]
    }
    load $::cell

    # move that centre onto the point
    select cell $name
    set bounds [box values]
    set dx [expr {$x - [magic::i2u [expr {[lindex $bounds 0] + [lindex $centre 0] - [lindex $outline 0]}]]}]
    set dy [expr {$y - [magic::i2u [expr {[lindex $bounds 1] + [lindex $centre 1] - [lindex $outline 1]}]]}]
    move e ${dx}um
    move n ${dy}um
    select clear
}

# bounds of a placed instance in um
proc bounds {name} {
    select cell $name
    set values [lmap value [box values] {magic::i2u $value}]
    select clear
    return $values
}

# flip a placed instance left to right in its own place
proc mirror {name} {
    lassign [bounds $name] left bottom
    select cell $name
    sideways
    select clear
    lassign [bounds $name] shifted
    select cell $name
    move e [expr {$left - $shifted}]um
    select clear
}

# finger pitch of a multi-finger device
# Below 0.19 um the contact stripes, not the gate, set the pitch.
proc pitch {length} {
    return [expr {max($length + 0.29, 0.48)}]
}

# x of source-drain stripe k of an nf-finger device centred at x
proc stripe {x length fingers k} {
    return [expr {$x + ($k - $fingers / 2.0) * [pitch $length]}]
}

# join the gate contacts above (side 1) or below (side -1) a device
# The bar overlaps every finger's contact and stays 0.21 um clear of the stripes.
proc gatebar {x y width length fingers side} {
    set half [expr {$fingers * [pitch $length] / 2.0 - 0.145}]
    set near [expr {$y + $side * ($width / 2.0 + 0.21)}]
    set far [expr {$y + $side * ($width / 2.0 + 0.39)}]
    rect m1 [expr {$x - $half}] [expr {min($near, $far)}] [expr {$x + $half}] [expr {max($near, $far)}]
}

# straight substrate (p) or well (n) tap on a centre line, with metal1 over it
# The contacts stop short of the ends, so two lines meeting at a corner keep their
# mcon cuts 0.19 um apart.
proc tapline {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    box grow c 0.085um
    paint li
    paint $diffusion
    box grow c 0.03um
    paint m1
    box grow c -0.03um
    if {$x1 == $x2} {
        box grow n -0.3um
        box grow s -0.3um
        paint $contact
        box grow n -0.15um
        box grow s -0.15um
    } else {
        box grow e -0.3um
        box grow w -0.3um
        paint $contact
        box grow e -0.15um
        box grow w -0.15um
    }
    paint mcon
}

# tap ring on a centre-line rectangle, with the n-well around an n ring
proc ring {kind x1 y1 x2 y2} {
    tapline $kind $x1 $y1 $x2 $y1
    tapline $kind $x1 $y2 $x2 $y2
    tapline $kind $x1 $y1 $x1 $y2
    tapline $kind $x2 $y1 $x2 $y2
    if {$kind eq "n"} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        box grow c 0.265um
        paint nwell
    }
}

# label a port on a metal rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---- logic rows and their channels
# A row's devices face a channel with their gate contacts. Every terminal that is not a
# supply runs to its net's metal3 track in that channel: source and drain on a metal2
# lane from the stripe, a gate on a metal1 bar from its contact with the via at its lane.

# via1 with the wider enclosure along the stripe
# Stripes of a 0.15 um device are 0.44 um apart, too close for the kit's sideways enclosure.
proc via1v {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

# supply rail: a 0.48 um metal1 strap over a tap line
# The tap stops 0.3 um short of the strap's ends, so the straps of abutting cells join
# while each tap stays inside its own cell's well.
proc rail {kind x1 x2 y} {
    tapline $kind [expr {$x1 + 0.3}] $y [expr {$x2 - 0.3}] $y
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# place a row of transistors along a channel edge and tie their supply stripes
# side is 1 for a channel above the row and -1 below. Each device is
# {name x w l gate left right lane}, lane being the offset from x of the gate's bar.
proc logic_row {channel kind edge side rail devices} {
    set contacts [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    foreach entry $devices {
        lassign $entry name x w l gate left right lane
        set centre [expr {$edge - $side * $w / 2.0}]
        device sky130_fd_pr__${kind}fet_01v8 $name $x $centre w $w l $l nf 1 guard 0 {*}$contacts

        # record the gate and the stripes' channel ends
        dict lappend ::terminals($channel) $gate [list gate $x [expr {$x + $lane}] $edge $side]
        set half [expr {($l + 0.29) / 2.0}]
        foreach net [list $left $right] stripe [list [expr {$x - $half}] [expr {$x + $half}]] {
            if {$net in {vdd vss}} {
                set far [expr {$edge - $side * $w}]
                rect m1 [expr {$stripe - 0.115}] [expr {min($far, $rail)}] \
                    [expr {$stripe + 0.115}] [expr {max($far, $rail)}]
            } else {
                set end [expr {$edge - $side * 0.18}]
                dict lappend ::terminals($channel) $net [list stripe $stripe $end]
            }
        }
    }
}

# wire every terminal of a net in a channel to its track at y
# extra lists more x positions that the track must reach (risers, pins, cell ports).
proc track {channel net y {extra {}}} {
    set xs $extra
    foreach terminal [dict get $::terminals($channel) $net] {
        lassign $terminal type x start edge side
        set lane $start
        if {$type eq "stripe"} {
            via1v $x $start
            rect m2 [expr {$x - 0.13}] [expr {min($start, $y)}] [expr {$x + 0.13}] [expr {max($start, $y)}]
            via2 $x $y
            lappend xs $x
        } else {
            # jog over the contact's own metal1, 0.16 to 0.435 um off the edge, then run up the lane
            # A bar straight up from the contact would overlap the drain's lane beside it.
            set near [expr {$edge + $side * 0.16}]
            set far [expr {$edge + $side * 0.435}]
            rect m1 [expr {min($x, $lane) - 0.115}] [expr {min($near, $far)}] \
                [expr {max($x, $lane) + 0.115}] [expr {max($near, $far)}]
            rect m1 [expr {$lane - 0.115}] [expr {min($near, $y)}] [expr {$lane + 0.115}] [expr {max($near, $y)}]
            via1v $lane $y
            via2 $lane $y
            lappend xs $lane
        }
    }

    # a lone via needs the track's length for the metal3 area
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$right - $left < 1.0} {set right [expr {$left + 1.0}]}
    rect m3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# metal4 riser from a track, to another track or onto a MIM's top plate
proc riser {x y1 y2 {plate 0}} {
    foreach y [expr {$plate ? [list $y1] : [list $y1 $y2]}] {
        via3 $x $y
        rect m3 [expr {$x - 0.21}] [expr {$y - 0.2}] [expr {$x + 0.21}] [expr {$y + 0.2}]
    }
    rect m4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# place an instance of a drawn cell with the cell's origin on a point
proc place {child name x y} {
    load $child
    select top cell
    lassign [box values] left bottom right top
    load $::cell
    box [expr {$x + [magic::i2u $left]}]um [expr {$y + [magic::i2u $bottom]}]um \
        [expr {$x + [magic::i2u $right]}]um [expr {$y + [magic::i2u $top]}]um
    select cell [getcell $child]
    identify $name
    select clear
}

# join the stripes of a net that share one x, a column's drains, by a metal2 lane alone
proc column {channel net} {
    set ys {}
    foreach terminal [dict get $::terminals($channel) $net] {
        lassign $terminal type x start
        via1v $x $start
        lappend ys $start
    }
    rect m2 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
}

# ---- wide devices and short joins in the rows

# place a multi-finger transistor along a channel edge
# nets names the stripes from the left, each wired in the channel like a logic row's.
# Each bar {net first last strap} joins the gate contacts of fingers first to last and
# runs down a metal1 strap at x beside the device into the channel. Under 0.26 um the
# generator puts every other gate contact on the far side, whatever topc and botc say,
# so such a device gets a bar on both sides, joined by the strap, and its rail must stand
# clear of the far bar.
proc finger_row {channel kind edge side name x w l nets bars} {
    set fingers [expr {[llength $nets] - 1}]
    set contacts [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    device sky130_fd_pr__${kind}fet_01v8 $name $x [expr {$edge - $side * $w / 2.0}] \
        w $w l $l nf $fingers guard 0 {*}$contacts
    set faces [expr {$l < 0.26 && $fingers > 1 ? {1 -1} : {1}}]

    # read the finger pitch from the gate area, which interleaved contacts widen
    load [instance list celldef $name]
    select top cell
    set outline [box values]
    select clear
    box values {*}$outline
    select area ${kind}fet
    set gates [lmap value [select bbox] {magic::i2u $value}]
    load $::cell
    set pitch [expr {([lindex $gates 2] - [lindex $gates 0] - $l) / ($fingers - 1)}]
    set first_stripe [expr {$x - $fingers * $pitch / 2.0}]

    # gate bars out to their straps
    foreach bar $bars {
        lassign $bar net first last strap
        set left [expr {min($first_stripe + $first * $pitch + 0.145, $strap - 0.115)}]
        set right [expr {max($first_stripe + ($last + 1) * $pitch - 0.145, $strap + 0.115)}]
        set ends {}
        foreach face $faces {
            set base [expr {$face > 0 ? $edge : $edge - $side * $w}]
            set near [expr {$base + $face * $side * 0.21}]
            set far [expr {$base + $face * $side * 0.39}]
            rect m1 $left [expr {min($near, $far)}] $right [expr {max($near, $far)}]
            lappend ends $far
        }
        rect m1 [expr {$strap - 0.115}] [tcl::mathfunc::min {*}$ends] \
            [expr {$strap + 0.115}] [tcl::mathfunc::max {*}$ends]
        dict lappend ::terminals($channel) $net [list gate $strap $strap $edge $side]
    }

    # stripes, recorded at their channel ends
    for {set k 0} {$k <= $fingers} {incr k} {
        dict lappend ::terminals($channel) [lindex $nets $k] \
            [list stripe [expr {$first_stripe + $k * $pitch}] [expr {$edge - $side * 0.18}]]
    }
}

# join two stripes of a row that face each other across a gap, in metal1 at y
proc jumper {x1 x2 y} {
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
}
