# Crehold phase driver layout

source [file join [file dirname [info script]] draw.tcl]
crashbackups stop
drc off
set cell phasegen_driver
load $cell

# nfets under the channel, pfets over it, one column a gate
# Columns: complement's output stage, pass gate, keepers, input inverter, true output stage.
# a and m rise together at the sampling instant and kick mb past vdd through any wire
# beside it, so mb takes the lowest track under a vdd shield and each keeper's gate runs
# up the far side of its device. The rails sit where the phase generator's logic band has them.
logic_row drive n 0 1 -2.6 {
    {mobn 1.0 0.65 0.15 m vss outb -0.22}
    {mtn 2.32 0.42 0.15 vdd a m 0}
    {mkn2 4.065 0.42 1 mb vss m -0.645}
    {mkn1 5.965 0.42 1 m vss mb -0.645}
    {min 7.415 0.42 0.15 a vss mb -0.22}
    {mon 8.735 0.65 0.15 mb vss out -0.22}
}
logic_row drive p 4.1 -1 9.2 {
    {mobp 1.0 1.5 0.15 m vdd outb -0.22}
    {mtp 2.32 0.84 0.15 vss a m 0}
    {mkp2 4.065 0.42 1 mb vdd m -0.645}
    {mkp1 5.965 0.42 1 m vdd mb -0.645}
    {mip 7.415 0.84 0.15 a vdd mb -0.22}
    {mop 8.735 1.5 0.15 mb vdd out -0.22}
}

# rails and the well
rail p 0 9.3 -2.6
rail n 0 9.3 9.2
rect nwell 0 3.6 9.3 9.6

# tracks, a entering at the left side on the logic band's track 1 and the pass gate's lane
track drive mb 0.9
track drive m 2.5
track drive a 3.3
rect m3 0 1.5 2.3 1.9
via2 2.1 1.7

# shield mb with a vdd track, fed from the pass gate's vdd lane
rect m3 2.78 1.5 8.92 1.9
via2 2.98 1.7

# output drains
column drive out
column drive outb

# hold the pass gate on: the pfet's gate to vss, the nfet's to vdd
rect m1 1.66 3.71 2.32 3.895
via1v 1.66 3.8
rect m2 1.53 -2.6 1.79 3.8
via1v 1.66 -2.6
rect m1 2.32 0.205 2.98 0.39
rect m1 2.865 0.205 3.095 0.75
via1v 2.98 0.75
rect m2 2.85 0.75 3.11 9.2
via1v 2.98 9.2

# ports
pin a m3 0 1.5 0.4 1.9
pin out m2 8.825 1.0 9.085 1.5
pin outb m2 1.09 1.0 1.35 1.5
pin vdd m1 0 8.96 0.5 9.44
pin vss m1 0 -2.84 0.5 -2.36

# write the layout
select top cell
gds write phasegen_driver.gds
quit -noprompt
