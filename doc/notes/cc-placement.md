# Placement of Cc in the drawn OTA

Cc is nine 29.83 um units of cap_mim_m3_1 in a 3 by 3 array, left of the `out` mirror row (P1) and of the NMOS mirror row, with Rz below it. Its bottom plate (metal3) is on `cz` and its top plate (metal4) on `out`, so the plate that faces the substrate swings only by the small voltage across Rz.

Nothing of the input pair or the mirror nodes runs under the array. The only wires near it are the `out` riser, 3.7 um to its right, and the `cz` stack to Rz. The pair, with `inn` on its lower gate bar, is about 100 um away, behind the substrate rings of the pair and the tail. The extracted netlist of `signoff run signoff/core.toml` has no capacitance between `inn` and `out` (row `ota_cxv`), and the capacitance from `cz` to `out` outside the plates (0.72 pF, the fringe of the top-plate wiring over the bottom plates) adds 4.5 % to Cc.
