# Phase generator vss rails joined only through the substrate

The first drawing of the phase generator matched its schematic in netgen, but signoff's LVS failed it because the detector's 0.42/4 um nfet reached the rest of `vss` only through the substrate.

The logic band and the delay band each have their own vss rail, a substrate tap line under a metal1 strap, and the reference chain's ring uses the delay band's rail as its lower side. Nothing but the shared substrate joined the two rails, and the extraction merges two substrate taps into one net, so netgen saw one `vss` while the metal held two.

A metal2 strap at the cell's left side and a metal4 strap between the trk_n and acq_n MIMs now join the two rails. The left strap stays on metal2 because metal3 at the logic band's rail would sit within 1.2 um of the trk_n MIM's bottom plate, and the metal4 strap's via stack stands where no MIM is that close. LVS passes in `signoff run signoff/blocks.toml`.
