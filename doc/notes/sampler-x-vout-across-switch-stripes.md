# X-to-vout capacitance across the switch stripes

## What failed

In the first drawing of bootsw the extracted capacitance between `a` and `b` was 1.67 fF. In S_rst `b` is X and `a` is vout, so the own row sampler_cxv (at most 1 fF) would have been missed.

## Cause

The drain and source stripes of a switch face each other across every finger, so about 10 um of metal1 and local interconnect run side by side 0.25 um apart whatever the number of fingers. Magic gave 0.39 fF for each pair of facing stripes.

## Fix

Metal1 covers only the upper 40 % of an `a` stripe and the lower 40 % of a `b` stripe (the generator's `viadrn -40` and `viasrc +40`), so the metal of facing stripes no longer overlaps and only their local interconnect faces. X to vout in the extracted fliparound is 0.95 fF (`signoff run signoff/sampler.toml`, commit 8e09313). Covering half the contacts as well (`diffcov 50`) brought it to 0.58 fF, but it added about 40 Ohm to S_rst at ss_hot, against 5 Ohm for the shorter metal alone, so the contacts stay whole. Both figures come from the switch bench on RC extractions of the two drawings, which the C-only extraction of sign-off does not show.
