* Crehold OTA hold-loop phase margin

.option num_threads=1

* supplies and bench references
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vbench 0 {vdd}
iref vbench ibias 10u
vcommon vcm 0 0.9

* drawn core
xbias ibias vss diode vbn vdd vss bias
xota vcm inn out vbn vdd vss ota

* hold: Cs flipped onto the output, top plate at X, into the DAC load
xcs x out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xdac out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* probe, voltage and current injection
vinject inn x dc 0 ac 0
iinject 0 x dc 0 ac 0

* DC path for X
* 100 MOhm with 2 pF acts only below 1 kHz. The level shift sets the output while X stays at vcm.
vlevel out level dc 0
rlevel level x 100meg

.control
let levels = vector(3)
let levels[0] = 0.5
let levels[1] = 0.9
let levels[2] = 1.3
let margins = vector(3)
let index = 0
while index < 3
  * set the output level and check X
  let shift = levels[index] - 0.9
  alter vlevel dc = $&shift
  op
  let x_error = 1000*abs(v(x) - 0.9)
  let out_here = v(out)
  set op_text = "out $&out_here V, X off vcm $&x_error mV"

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
  let margins[index] = margin
  let crossover_mhz = crossover/1e6
  echo "$op_text, crossover $&crossover_mhz MHz, margin $&margin deg"
  let index = index + 1
end

* figures
let pm_deg = vecmin(margins)
echo "pm_deg = $&pm_deg"
.endc
.end
