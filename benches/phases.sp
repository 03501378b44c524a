* Phase generator bench
.option num_threads=1

* the bias and the switch loads, for configurations that do not list them
.include spice/bias.spice
.include spice/bootsw.spice

* ramp the supply with clk low
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0

* clock, 270 ns track and 230 ns hold, through 1 kOhm
vclk clk_source 0 pulse(0 {vdd} 230n 0.2n 0.2n 269.8n 500n)
rclk clk_source clk 1k

* stretch the hold after the falling edge at 2000 ns for one period
* the 1 ns offset stands for the sequencer's clock-to-output delay
vhold hold_source 0 pwl(0 0 2001n 0 2001.2n {vdd} 2501n {vdd} 2501.2n 0)
rhold hold_source hold_req 1k

* bias for the reset delay, from the bench current on its own supply
* The current falls to zero as ibias nears that supply, as the fixture's does.
vbench bench 0 {vdd}
bref bench ibias i=10u*tanh(max(v(bench)-v(ibias), 0)/0.1)
xbias ibias vss diode vbn vdd vss bias
vcommon vcm 0 0.9

xdut clk hold_req vss p1e p1eb p1 p1b p2 p2b diode vcm pbias vdd vss phasegen

* load each phase pair with its real switch
* The top level hangs one bootsw input and 20 fF of wire on each phase, not the 170 fF first
* assumed. A heavier load slows the edges, which widens the gaps and hides the rail overshoot.
vload load 0 0.9
xloadrst load loadb1 p1e p1eb vdd vss bootsw
xloadin load loadb2 p1 p1b vdd vss bootsw
xloadflip load loadb3 p2 p2b vdd vss bootsw
cloadb1 loadb1 vss 1p
cloadb2 loadb2 vss 1p
cloadb3 loadb3 vss 1p

* wire estimates
cp1e p1e vss 20f
cp1eb p1eb vss 20f
cp1 p1 vss 20f
cp1b p1b vss 20f
cp2 p2 vss 20f
cp2b p2b vss 20f

.control
save vdd clk p1e p1eb p1 p1b p2 p2b vdd#branch
tran 20p 3100n
let supply = v(vdd)[length(v(vdd))-1]
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* check the hold state after the ramp, before any clock edge
let powerup_errors = 0
foreach phase p1e p1 p2b
  unlet level
  meas tran level find v($phase) at=220n
  let powerup_errors = powerup_errors + (level gt low)
end
foreach phase p1eb p1b p2
  unlet level
  meas tran level find v($phase) at=220n
  let powerup_errors = powerup_errors + (level lt high)
end
echo "powerup_errors = $&powerup_errors"

* time each counted period from its clock edges
foreach rising 1230 1730 2730
  unlet p1e_up p2_down p1_up clk_down p1e_down p1_down p2_up
  unlet t_reset gap_rst_in gap_smp_in gap_in_flip sample_delay gap_min gap_max
  let start = ($rising - 10)*1e-9
  let stop = ($rising + 260)*1e-9
  meas tran p1e_up when v(p1e)=$&half rise=1 from=$&start
  meas tran p2_down when v(p2)=$&half fall=1 from=$&start
  meas tran p1_up when v(p1)=$&half rise=1 from=$&start
  meas tran clk_down when v(clk)=$&half fall=1 from=$&stop
  meas tran p1e_down when v(p1e)=$&half fall=1 from=$&stop
  meas tran p1_down when v(p1)=$&half fall=1 from=$&stop
  meas tran p2_up when v(p2)=$&half rise=1 from=$&stop
  let t_reset = (p2_down - p1e_up)*1e9
  let gap_rst_in = (p1_up - p2_down)*1e9
  let gap_smp_in = (p1_down - p1e_down)*1e9
  let gap_in_flip = (p2_up - p1_down)*1e9
  let sample_delay = (p1e_down - clk_down)*1e9
  let gap_min = min(min(gap_rst_in, gap_smp_in), gap_in_flip)
  let gap_max = max(max(gap_rst_in, gap_smp_in), gap_in_flip)
  echo "t_reset_ns = $&t_reset"
  echo "gap_rst_in_ns = $&gap_rst_in"
  echo "gap_smp_in_ns = $&gap_smp_in"
  echo "gap_in_flip_ns = $&gap_in_flip"
  echo "sample_delay_ns = $&sample_delay"
  echo "gap_min_ns = $&gap_min"
  echo "gap_max_ns = $&gap_max"
end

* edges and pair skew in the first counted period
let edge_max = 0
let skew_max = 0
foreach phase p1e p1 p2
  unlet rise_time fall_time up_at down_at up_b_at down_b_at
  meas tran rise_time trig v($phase) val=$&low rise=1 td=1200n targ v($phase) val=$&high rise=1 td=1200n
  meas tran fall_time trig v($phase) val=$&high fall=1 td=1200n targ v($phase) val=$&low fall=1 td=1200n
  meas tran up_at when v($phase)=$&half rise=1 td=1200n
  meas tran down_at when v($phase)=$&half fall=1 td=1200n
  meas tran down_b_at when v($phase{b})=$&half fall=1 td=1200n
  meas tran up_b_at when v($phase{b})=$&half rise=1 td=1200n
  let edge_max = max(edge_max, max(rise_time, fall_time)*1e9)
  let skew_max = max(skew_max, max(abs(up_at - down_b_at), abs(down_at - up_b_at))*1e9)
  unlet rise_time fall_time
  meas tran rise_time trig v($phase{b}) val=$&low rise=1 td=1200n targ v($phase{b}) val=$&high rise=1 td=1200n
  meas tran fall_time trig v($phase{b}) val=$&high fall=1 td=1200n targ v($phase{b}) val=$&low fall=1 td=1200n
  let edge_max = max(edge_max, max(rise_time, fall_time)*1e9)
end
echo "edge_max_ns = $&edge_max"
echo "skew_max_ns = $&skew_max"

* average supply current over two counted periods
meas tran supply_charge integ vdd#branch from=1000n to=2000n
let idd = -supply_charge/1000e-9*1e6
echo "idd_ua = $&idd"

* count p1e pulses above 10 % of vdd during the stretched hold
let t = time
let above = v(p1e) gt low
let points = length(t)
let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
let inside = (t[1,points-1] gt 2010e-9) * (t[1,points-1] lt 2725e-9)
let glitches = floor(mean(rising*inside)*(points-1) + 0.5)
echo "stretch_glitches = $&glitches"
.endc
.end
