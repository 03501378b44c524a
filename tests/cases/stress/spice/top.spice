* parent cells
.subckt top vdd p q vss
xmid p q vss mid
.ends top

.subckt mid p q vss
xleaf p q n1 vss leaf w=2
rload n1 vss 1k
.ends mid
