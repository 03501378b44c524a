# Phase generator MIMs too close to other metal3

The first placement of the four 4 x 4 um MIMs under the logic band gave Magic 42 errors of capm.11 (MiM cap spacing to unrelated metal3 under 1.34 um) and met3.3d (metal3 wider than 3 um, spacing under 0.4 um), with KLayout's m3.3cd and capm.2b_a (1.2 um from a bottom plate to other metal3) at the same places. A later metal4 riser broke met4.2 beside the acq_n MIM.

The MIMs stood 0.34 um apart, so each one's plate was 0.54 um from its neighbour's bottom plate. The vss strap's via stack at the left end of the logic band's rail put metal3 0.35 um above the trk_n MIM's bottom plate, and the g1_n riser came 0.29 um from the acq_n MIM's metal4 bottom-plate contact.

The MIMs now keep at least 1.14 um between bottom plates, which leaves 1.34 um from each plate to the next metal3. The trk_n and acq_n MIMs sit under their own stacks, and the g1_n and g2_n MIMs under xdrv1 and xdrv2, between the phase outputs, each fed by a metal4 jog from its riser. The vss strap at the left side is on metal2, the other one rises between the trk_n and acq_n MIMs, and the g1_n riser keeps 0.49 um from the acq_n MIM's contact. Both decks are clean in `signoff run signoff/blocks.toml`.
