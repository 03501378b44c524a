# Metal near the MIM plates in the sampler

## What failed

Magic's DRC of the first fliparound found capm.11 (MiM cap spacing to unrelated metal3 < 1.34 um) and met3.3d where the vdd line that joins the three switches ran 0.35 um above each Cboot. A later bootsw found met4.5a and met4.5b where the divider's bottom-plate strip came 0.385 um from Cboot's top plate.

## Cause

A MIM needs 1.34 um to metal3 of any other net, and metal4 beside a plate wider than 3 um needs 0.4 um, not the 0.3 um of narrow metal4.

## Fix

The vdd line lies 1.34 um above the Cboot plates, and the switches' supply pins rise to it. In bootsw each metal3 landing of g or top keeps 1.34 um from the plates, which sets where the divider and Cboot lie, and plates of different nets keep 0.4 um apart on metal4. Both decks are clean (`signoff run signoff/sampler.toml`, drc, commit 8e09313).
