# PMOS mirror rows beyond the well-tap distance

## What failed

The first drawing of the OTA passed LVS and KLayout's DRC, but Magic's full DRC reported 36 errors of LU.3 (P-diff distance to N-tap must be under 15 um) in the middle of both PMOS mirror rows.

## Cause

Each row holds eight five-finger halves of 60 um fingers inside one well ring 44 um wide. The middle of the row sat 22 um from the ring's sides, and the middle of each finger 30 um from its top and bottom.

## Fix

A vertical n-tap line runs down the middle of each row, between the halves with the source units and the halves without, and lands on the vdd strap through a via. The outer four halves moved 2 um outwards and the ring grew by 2 um on that side. No diffusion is now more than 12 um from a tap, and both DRC decks are clean (`signoff run signoff/core.toml`).
