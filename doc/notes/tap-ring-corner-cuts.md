# Tap-ring corners with close mcon cuts

## What failed

Magic (mcon.2) and KLayout (ct.2) both reported eight mcon spacings under 0.19 um at the corners of the tail's substrate ring, and none at the other rings.

## Cause

Each side of a ring is a straight tap line whose mcon area stopped 0.3 um from its ends, as the diffusion contacts do. Where two lines meet, the two cut arrays came within 0.18 um diagonally whenever the cut grid of each line happened to end at the corner, which the tail ring's length allowed.

## Fix

The mcon area of every tap line now stops 0.45 um from its ends, while the diffusion contacts still stop at 0.3 um. Both decks are clean on every ring.
