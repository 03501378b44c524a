# Crehold phase driver layout

source [file join [file dirname [info script]] draw.tcl]
crashbackups stop
drc off
set cell phasegen_driver
load $cell

# nfets under the channel, pfets over it, one column a gate
# Columns: pass gate, input inverter, the two keepers, the two output stages. The channel
# holds three tracks only, so m and mb stay short, while the rails sit where the phase
# generator's logic band has them.
logic_row drive n 0 1 -2.6 {
    {mtn 1.0 0.42 0.15 vdd a m 0}
    {min 2.32 0.42 0.15 a vss mb -0.22}
    {mkn1 3.8 0.42 1 m vss mb 0}
    {mkn2 5.7 0.42 1 mb vss m 0}
    {mon 7.2 0.65 0.15 mb vss out -0.22}
    {mobn 8.52 0.65 0.15 m vss outb -0.22}
}
logic_row drive p 3.3 -1 9.2 {
    {mtp 1.0 0.84 0.15 vss a m 0}
    {mip 2.32 0.84 0.15 a vdd mb -0.22}
    {mkp1 3.8 0.42 1 m vdd mb 0}
    {mkp2 5.7 0.42 1 mb vdd m 0}
    {mop 7.2 1.5 0.15 mb vdd out -0.22}
    {mobp 8.52 1.5 0.15 m vdd outb -0.22}
}

# rails and the well
rail p 0 9.3 -2.6
rail n 0 9.3 9.2
rect nwell 0 2.8 9.3 9.6

# tracks, a between m and mb and reaching the cell's left side
track drive mb 0.9
track drive a 1.7 {0}
track drive m 2.5
column drive out
column drive outb

# hold the pass gate on: the pfet's gate to vss, the nfet's to vdd
rect m1 0.34 2.91 1.0 3.095
via1v 0.34 3.0
rect m2 0.21 -2.6 0.47 3.0
via1v 0.34 -2.6
rect m1 1.0 0.205 1.66 0.39
via1v 1.66 0.3
rect m2 1.53 0.3 1.79 9.2
via1v 1.66 9.2

# ports
pin a m3 0 1.5 0.4 1.9
pin out m2 7.29 1.0 7.55 1.5
pin outb m2 8.61 1.0 8.87 1.5
pin vdd m1 0 8.96 0.5 9.44
pin vss m1 0 -2.84 0.5 -2.36

# write the layout
select top cell
gds write phasegen_driver.gds
quit -noprompt
