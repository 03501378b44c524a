* Crehold droop over a stretched hold

.option num_threads=1
.include benches/fixture.inc

* supply and clock
vsupply vdd 0 pwl(0 0 200n {vdd})
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 500n)

* stretch the third hold by 15 periods
* hold_req changes 1 ns after falling clock edges, as a register on that edge would.
vhold hold_req 0 pwl(0 0 1771n 0 1771.2n {vdd} 9271n {vdd} 9271.2n 0)
venable atest_en 0 0
vselect atest_sel 0 0

* input at the top of the range, 0.4 V across S_rst in hold
vinput source 0 1.3

.save v(vout) v(xdut.x)

.control
tran 0.05n 9500n 0 0.1n

* held output from 230 ns into the hold to its end
meas tran held_start find v(vout) at=2000n
meas tran held_end find v(vout) at=9499n
meas tran x_start find v(xdut.x) at=2000n
meas tran x_end find v(xdut.x) at=9499n

* estimate the current into X from the charge on Cs
let current_pa = 1e12*2p*(held_end - held_start)/7.499u
echo "current into X, from 2 pF times the output slope: $&current_pa pA"
echo "X moved from $&x_start V to $&x_end V"

let droop_mv = 1000*abs(held_end - held_start)
echo "droop_mv = $&droop_mv"
.endc
.end
