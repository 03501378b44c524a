# Tap contacts at the phase generator's rail junctions

The first drawings of the phase generator broke two tap rules. The driver cell alone gave 22 errors of diff/tap.10 (n-well overlap of n-tap under 0.18 um) and n-well width and spacing errors at its sides, and the whole cell gave licon.2 (diffusion contact spacing under 0.17 um) where the reference chain's ring meets the delay band's rail, in Magic and in KLayout.

The tap line grows 0.085 um past its end points, so a rail drawn across the driver's full width put n-tap outside the cell's well. The ring's sides ended on the middle of the rail, not on a corner, and their contacts start only 0.215 um past a line's end, 0.13 um from the rail's own contacts.

A rail is now a metal1 strap over the full width with its tap line 0.3 um short of each end, so abutting cells join their straps and keep each tap inside their own well. The ring's sides start 0.1 um above the rail, so their diffusion joins the rail while their contacts stay 0.23 um clear. Both decks are clean in `signoff run signoff/blocks.toml`.
