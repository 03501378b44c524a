* Crehold power-down and wake-up

.option num_threads=1
.include benches/fixture.inc

* ramp vdd to end 10 ns into the first track
vsupply vdd 0 pwl(0 0 510n {vdd})

* clock, first track at 500 ns, running through power-down
vclock clock 0 pulse(0 {vdd} 500n 0.2n 0.2n 269.8n 500n)
vhold hold_req 0 0
venable atest_en 0 0
vselect atest_sel 0 0

* power-down, 2.75 us long
* With enter = 0, pd rises 100 ns into a track and falls 80 ns into a hold. With enter = 1
* it rises 80 ns into a hold and falls 100 ns into a track, which gives a runt track.
.param enter=0
.param offset={enter}
.param pd_up={2600n + 250n*offset}
.csparam pd_up={pd_up}
.csparam supply={vdd}

* input at 0.5 V before power-down and 1.3 V from its start, so a stale sample shows
vinput source 0 pwl(0 0.5 {pd_up} 0.5 {pd_up+5n} 1.3)

.control
* drive the fixture's power-down input with this bench's pulse
let up_end = pd_up + 0.2e-9
let down = pd_up + 2.75e-6
let down_end = down + 0.2e-9
alter @vpowerdown[pwl] = [ 0 0 $&pd_up 0 $&up_end $&supply $&down $&supply $&down_end 0 ]

tran 0.05n 13000n 0 0.1n

* write every node for the stress check
write stress.raw

* find the pd edges
let half = supply/2
meas tran pd_rise when v(pd)=$&half rise=1
meas tran pd_fall when v(pd)=$&half fall=1
let held_ns = (pd_fall - pd_rise)*1e9
echo "pd high for $&held_ns ns"

* current in power-down from vdd and into ibias, averaged over its last 1.2 us
let from_time = pd_fall - 1.25e-6
let to_time = pd_fall - 0.05e-6
meas tran supply_pd avg i(vsupply) from=$&from_time to=$&to_time
meas tran reference_pd avg i(vreference) from=$&from_time to=$&to_time
let idd_pd_ua = -1e6*supply_pd
let ibias_pd_ua = -1e6*reference_pd
let pd_current_ua = idd_pd_ua + ibias_pd_ua
echo "idd_pd_ua = $&idd_pd_ua"
echo "ibias_pd_ua = $&ibias_pd_ua"
echo "pd_current_ua = $&pd_current_ua"

* current in normal use, for comparison
meas tran supply_awake avg i(vsupply) from=1500n to=2500n
meas tran reference_awake avg i(vreference) from=1500n to=2500n
let idd_awake_ua = -1e6*supply_awake
let ibias_awake_ua = -1e6*reference_awake
echo "before power-down: $&idd_awake_ua uA from vdd, $&ibias_awake_ua uA into ibias"

* first track at least 1 us after pd falls, and the same input 5 us later
let after = pd_fall + 1e-6
meas tran wake_track when v(clk)=$&half rise=1 from=$&after
meas tran wake_hold when v(clk)=$&half fall=1 from=$&wake_track
let first_time = wake_hold + 229e-9
let later_time = first_time + 5e-6
meas tran first find v(vout) at=$&first_time
meas tran later find v(vout) at=$&later_time
let first_error_mv = 1000*(first - 1.3)
let later_error_mv = 1000*(later - 1.3)
let wake_lag_ns = (wake_track - pd_fall)*1e9
echo "first counted track starts $&wake_lag_ns ns after pd falls"
echo "first sample after power-down: error $&first_error_mv mV, 5 us later: $&later_error_mv mV"
let wake_error_mv = 1000*abs(first - later)
echo "wake_error_mv = $&wake_error_mv"

* bias at the end of power-down and at the first sample
meas tran vbn_pd find v(xdut.vbn) at=$&to_time
meas tran vbn_first find v(xdut.vbn) at=$&first_time
echo "vbn $&vbn_pd V in power-down, $&vbn_first V at the first sample"
.endc
.end
