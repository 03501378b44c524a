# Open straps in the first drawing

## What failed

LVS of the first bias drawing left both plates of the filter capacitor unconnected, and LVS of the first OTA drawing found 26 nets against 25, with three sink drains of the NMOS mirror on a net of their own instead of `out`. The bias via stacks also broke the metal3 minimum area (met3.6, m3.6).

## Cause

Wire ends were placed from assumed extents instead of the generated ones. A one-row array of the MIM generator brings no top-plate stub to the cell's edge (only arrays of several rows have them), so jumpers that started at the edge missed the plates. In the OTA, the sink strap starts at the leftmost sink drain, 8 um right of where its extension towards the `out` riser ended. A via2 and via3 stack leaves only the cut's own metal3, which is under 0.24 um2.

## Fix

The capacitor jumpers start 2 um inside the plates, the sink strap's extension reaches the first sink drain, and each stack to metal3 or above carries a 0.5 um square of metal3. Both cells now match their schematics (`signoff run signoff/core.toml`, lvs).
