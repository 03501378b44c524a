* sampler wiring case
.subckt bootsw a b on onb vdd vss
c1 b vss 1.5f
c2 b a 0.5f
c3 b g 0.25f
.ends bootsw
.subckt fliparound vin x b vout p1e p1eb p1 p1b p2 p2b vdd vss
c1 x b 90f
c2 x vss 4f
c3 x vout 1f
c4 x xsrst_g 0.25f
c5 b vss 20f
c6 b vin 0.5f
c7 b vout 0.5f
c8 b xsin_g 0.25f
c9 b xsflip_g 0.25f
.ends fliparound
.subckt ota inp inn out vbn vdd vss
c1 inn out 0.1f
c2 inn vss 2f
.ends ota
