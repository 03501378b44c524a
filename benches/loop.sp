* Crehold loop gain in track and hold

.option num_threads=1

* supplies and bench references
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vbench 0 {vdd}
iref vbench ibias 10u
vcommon vcm 0 0.9

* blocks wired as in the top level, with the probe between X and the OTA
xbias ibias vss diode vbn vdd vss bias
xota vcm inn vout vbn vdd vss ota
xsampler vin x b vout p1e p1eb p1 p1b p2 p2b vdd vss fliparound
xmux vout vdd vss vss vss atest vdd vss tmux
cwx x vss 3f
cwvout vout vss 30f
xdac vout vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
ctester atest vss 10p
rtester atest vss 10meg

* probe, voltage and current injection
vinject inn x dc 0 ac 0
iinject 0 x dc 0 ac 0

* input through 1 kOhm
vinput source 0 0.9
rsource source vin 1k

* phases: one clocked period for the boosts, then a DC state added for the loop runs
* Every switch is open at time zero. S_flip closes at 60 ns, track starts at 100 ns,
* the reset ends at 200 ns and hold starts at 370 ns.
vphase1e p1e p1e_clocked dc 0
vclock1e p1e_clocked 0 pwl(0 0 100n 0 100.2n {vdd} 370n {vdd} 370.2n 0)
vphase1eb p1eb p1eb_clocked dc 0
vclock1eb p1eb_clocked 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 370n 0 370.2n {vdd})
vphase1 p1 p1_clocked dc 0
vclock1 p1_clocked 0 pwl(0 0 201n 0 201.2n {vdd} 371n {vdd} 371.2n 0)
vphase1b p1b p1b_clocked dc 0
vclock1b p1b_clocked 0 pwl(0 {vdd} 201n {vdd} 201.2n 0 371n 0 371.2n {vdd})
vphase2 p2 p2_clocked dc 0
vclock2 p2_clocked 0 pwl(0 0 60n 0 60.2n {vdd} 200n {vdd} 200.2n 0 372n 0 372.2n {vdd})
vphase2b p2b p2b_clocked dc 0
vclock2b p2b_clocked 0 pwl(0 {vdd} 60n {vdd} 60.2n 0 200n 0 200.2n {vdd} 372n {vdd} 372.2n 0)

* DC paths for the loop runs
* X and the closed switches' boosted gates have no DC path, so each gets 100 MOhm to a
* bench level, which is open during the transient. 10 GOhm is too weak against the
* 100 pA that leaks at 125 C, and 100 MOhm with 2 pF acts only below 1 kHz.
* The level shift sets vout in hold while X stays at vcm.
vlevel vout level dc 0
rlevel level x 1e15
vgatein gate_in 0 dc 0
rgatein gate_in xsampler.xsin.g 1e15
vgaterst gate_rst 0 dc 0
rgaterst gate_rst xsampler.xsrst.g 1e15
vgateflip gate_flip 0 dc 0
rgateflip gate_flip xsampler.xsflip.g 1e15

.control
* phase states: reset, acquire, then hold at three output levels
let state_p1e = vector(5)*0
let state_p1 = vector(5)*0
let state_p2 = vector(5)*0
let state_level = vector(5)*0
let state_p1e[0] = 1
let state_p2[0] = 1
let state_level[0] = 0.9
let state_p1e[1] = 1
let state_p1[1] = 1
let state_level[1] = 0.9
let state_p2[2] = 1
let state_level[2] = 0.5
let state_p2[3] = 1
let state_level[3] = 0.9
let state_p2[4] = 1
let state_level[4] = 1.3
let margins = vector(5)
let x_errors = vector(5)

* charge the bootstraps and read each closed switch's boost
let boosts = vector(6)
tran 0.1n 600n 0 0.5n
let boost_node = v(xsampler.xsrst.g) - v(vout)
meas tran boost_reset_rst find boost_node at=150n
let boost_node = v(xsampler.xsflip.g) - v(vout)
meas tran boost_reset_flip find boost_node at=150n
let boost_node = v(xsampler.xsrst.g) - v(vout)
meas tran boost_track_rst find boost_node at=350n
let boost_node = v(xsampler.xsin.g) - v(vin)
meas tran boost_track_in find boost_node at=350n
let boost_node = v(xsampler.xsflip.g) - v(vout)
meas tran boost_hold_flip find boost_node at=590n
meas tran supply_level find v(vdd) at=590n
let boosts[0] = boost_reset_rst
let boosts[1] = boost_reset_flip
let boosts[2] = boost_track_rst
let boosts[3] = boost_track_in
let boosts[4] = boost_hold_flip
let boosts[5] = supply_level
alter rlevel = 100meg
alter rgatein = 100meg
alter rgaterst = 100meg
alter rgateflip = 100meg
echo "boosts: reset S_rst $&boost_reset_rst, reset S_flip $&boost_reset_flip, track S_rst $&boost_track_rst, S_in $&boost_track_in, hold S_flip $&boost_hold_flip V"

foreach state 0 1 2 3 4
  * set the phases
  let high1e = boosts[5]*state_p1e[$state]
  let high1 = boosts[5]*state_p1[$state]
  let high2 = boosts[5]*state_p2[$state]
  let low1e = -high1e
  let low1 = -high1
  let low2 = -high2
  alter vphase1e dc = $&high1e
  alter vphase1eb dc = $&low1e
  alter vphase1 dc = $&high1
  alter vphase1b dc = $&low1
  alter vphase2 dc = $&high2
  alter vphase2b dc = $&low2

  * set the output level and the boosted gates
  let shift = state_level[$state] - 0.9
  alter vlevel dc = $&shift
  let gate_level_in = state_p1[$state]*(0.9 + boosts[3])
  let gate_level_rst = state_p1e[$state]*(state_level[$state] + boosts[2]*state_p1[$state] + boosts[0]*state_p2[$state])
  let gate_level_flip = state_p2[$state]*(state_level[$state] + boosts[4]*(1 - state_p1e[$state]) + boosts[1]*state_p1e[$state])
  alter vgatein dc = $&gate_level_in
  alter vgaterst dc = $&gate_level_rst
  alter vgateflip dc = $&gate_level_flip

  * check X at the operating point
  op
  let x_error = 1000*abs(v(x) - 0.9)
  let x_errors[$state] = x_error
  let vout_here = v(vout)
  set state_text = "vout $&vout_here V, X off vcm $&x_error mV"

  * inject a voltage, then a current
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 40 1k 1g
  set voltage_run = "$curplot"
  let voltage_ratio = -v(x)/v(inn)
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 40 1k 1g
  let forward = -i(vinject)
  let current_ratio = (1 - forward)/forward
  let loop = ({$voltage_run}.voltage_ratio*current_ratio - 1)/({$voltage_run}.voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac crossover when loop_db=0
  meas ac phase_here find loop_deg when loop_db=0
  let margin = 180 + phase_here
  let margins[$state] = margin
  let crossover_mhz = crossover/1e6
  echo "state $state: $state_text, crossover $&crossover_mhz MHz, margin $&margin deg"
end

* figures
let pm_track_deg = vecmin(margins[0,1])
let pm_hold_deg = vecmin(margins[2,4])
let x_error_mv = vecmax(x_errors)
echo "pm_track_deg = $&pm_track_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "x_error_mv = $&x_error_mv"
.endc
.end
