* Crehold model: OTA

.option num_threads=1
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* supplies and bench references
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vbench 0 {vdd}

* open loop: gain, load and noise
* The inductor closes the loop at DC only, and the level shift sets the output while both
* inputs stay at vcm.
iopen vbench ibiasopen 10u
xbiasopen ibiasopen vss diodeopen vbnopen vdd vss bias
vplusopen inpopen 0 dc 0.9 ac 0
xopen inpopen innopen outopen vbnopen vdd vss ota
xdacopen outopen vss sky130_fd_pr__cap_mim_m3_1 w={dac_w} l={dac_l}
cwireopen outopen vss {cvout_wire}
xmuxopen outopen vdd vss vss vss atestopen vdd vss tmux
ctesteropen atestopen vss 10p
vshift outopen shifted 0
lfeedback shifted innopen 1e6
cinject innopen probe 1
vprobe probe 0 dc 0 ac 0
iload 0 outopen dc 0 ac 0
* A source on the flattened name reaches the NMOS diode's gate (n3) inside the OTA.
inode 0 xopen.n3 dc 0 ac 0

* output current at full input overdrive, and input capacitance, output held at a level
iforce vbench ibiasforce 10u
xbiasforce ibiasforce vss diodeforce vbnforce vdd vss bias
vplusforce inpforce 0 0.9
vminusforce innforce 0 dc 0.9 ac 0
xforce inpforce innforce outforce vbnforce vdd vss ota
vforce outforce 0 0.9

* hold: Cs flipped onto the output through S_flip, top plate at X, into the DAC load
ihold vbench ibiashold 10u
xbiashold ibiashold vss diodehold vbnhold vdd vss bias
vplushold inphold 0 0.9
xhold inphold innhold outhold vbnhold vdd vss ota
xdachold outhold vss sky130_fd_pr__cap_mim_m3_1 w={dac_w} l={dac_l}
cwirehold outhold vss {cvout_wire}
xmuxhold outhold vdd vss vss vss atesthold vdd vss tmux
ctesterhold atesthold vss 10p
rflip outhold bhold {ron_flip}
cbhold bhold vss {cb_outside}
xcshold1 xhold bhold sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
xcshold2 xhold bhold sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
cxbhold xhold bhold {cxb_wire}
cxhold xhold vss {cx_outside}
vinjecthold innhold xhold dc 0 ac 0
iinjecthold 0 xhold dc 0 ac 0
* 100 MOhm with 2 pF acts only below 1 kHz
vlevelhold outhold levelhold dc 0
rlevelhold levelhold xhold 100meg

* track: S_rst ties X to the output, Cs to the input through S_in and the source
itrack vbench ibiastrack 10u
xbiastrack ibiastrack vss diodetrack vbntrack vdd vss bias
vplustrack inptrack 0 0.9
xtrack inptrack inntrack outtrack vbntrack vdd vss ota
xdactrack outtrack vss sky130_fd_pr__cap_mim_m3_1 w={dac_w} l={dac_l}
cwiretrack outtrack vss {cvout_wire}
xmuxtrack outtrack vdd vss vss vss atesttrack vdd vss tmux
ctestertrack atesttrack vss 10p
rreset outtrack xtrack {ron_reset}
xcstrack1 xtrack btrack sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
xcstrack2 xtrack btrack sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
cxbtrack xtrack btrack {cxb_wire}
cbtrack btrack vss {cb_outside}
rinput btrack vintrack {1000 + ron_input}
vinputtrack vintrack 0 0.9
cxtrack xtrack vss {cx_outside}
vinjecttrack inntrack xtrack dc 0 ac 0
iinjecttrack 0 xtrack dc 0 ac 0

* Cs alone, its two units and the extracted wiring between its plates
vsample sampletop 0 dc 0.4 ac 0
xsample1 sampletop vss sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
xsample2 sampletop vss sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
cxbsample sampletop vss {cxb_wire}

* a res_high_po like Rz, fed by a current, to check that it makes its thermal noise
icheck 0 resistor dc 0 ac 1
xcheck resistor vss vss sky130_fd_pr__res_high_po w=5.73 l=13

.control
let levels = vector(3)
let levels[0] = 0.5
let levels[1] = 0.9
let levels[2] = 1.3
let gains = vector(3)
let sources = vector(3)
let sinks = vector(3)
let crossovers = vector(3)
let margins = vector(3)
let index = 0
while index < 3
  let level = levels[index]
  let shift = level - 0.9
  alter vshift dc = $&shift
  alter vlevelhold dc = $&shift
  alter vforce dc = $&level

  * open-loop gain at 10 Hz
  alter vprobe ac = 1
  ac dec 10 10 100
  let loop_gain = -v(outopen)/v(innopen)
  let gains[index] = db(loop_gain[0])
  alter vprobe ac = 0

  * output current, sourcing and sinking
  alter vminusforce dc = 0.6
  op
  let sources[index] = 1e6*abs(i(vforce))
  alter vminusforce dc = 1.2
  op
  let sinks[index] = 1e6*abs(i(vforce))
  alter vminusforce dc = 0.9

  * hold loop, voltage then current injection
  alter vinjecthold ac = 1
  ac dec 40 1k 1g
  set voltage_run = "$curplot"
  let voltage_ratio = -v(xhold)/v(innhold)
  alter vinjecthold ac = 0
  alter iinjecthold ac = 1
  ac dec 40 1k 1g
  let forward = -i(vinjecthold)
  let current_ratio = (1 - forward)/forward
  let loop = ({$voltage_run}.voltage_ratio*current_ratio - 1)/({$voltage_run}.voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac hold_fc when loop_db=0
  meas ac hold_phase find loop_deg when loop_db=0
  let crossovers[index] = hold_fc/1e6
  let margins[index] = 180 + hold_phase
  alter iinjecthold ac = 0
  let index = index + 1
end
alter vshift dc = 0
alter vlevelhold dc = 0
alter vforce dc = 0.9

* figures at the three output levels
let gain_05_db = gains[0]
let gain_09_db = gains[1]
let gain_13_db = gains[2]
let source_05_ua = sources[0]
let source_09_ua = sources[1]
let source_13_ua = sources[2]
let sink_05_ua = sinks[0]
let sink_09_ua = sinks[1]
let sink_13_ua = sinks[2]
let hold_fc_05_mhz = crossovers[0]
let hold_fc_09_mhz = crossovers[1]
let hold_fc_13_mhz = crossovers[2]
let hold_pm_05_deg = margins[0]
let hold_pm_09_deg = margins[1]
let hold_pm_13_deg = margins[2]
echo "gain_05_db = $&gain_05_db"
echo "gain_09_db = $&gain_09_db"
echo "gain_13_db = $&gain_13_db"
echo "source_05_ua = $&source_05_ua"
echo "source_09_ua = $&source_09_ua"
echo "source_13_ua = $&source_13_ua"
echo "sink_05_ua = $&sink_05_ua"
echo "sink_09_ua = $&sink_09_ua"
echo "sink_13_ua = $&sink_13_ua"
echo "hold_fc_05_mhz = $&hold_fc_05_mhz"
echo "hold_fc_09_mhz = $&hold_fc_09_mhz"
echo "hold_fc_13_mhz = $&hold_fc_13_mhz"
echo "hold_pm_05_deg = $&hold_pm_05_deg"
echo "hold_pm_09_deg = $&hold_pm_09_deg"
echo "hold_pm_13_deg = $&hold_pm_13_deg"

* mirror poles at vout = 0.9 V, where the phase of each mirror node's gain passes -45 degrees
alter vprobe ac = 1
ac dec 40 1k 1g
set mirror_run = "$curplot"
let pmos_deg = 180/pi*cph(-v(xopen.n2)/v(innopen))
meas ac pmos_pole when pmos_deg=-45
let nmos_deg = 180/pi*cph(-v(xopen.n3)/v(xopen.n2))
meas ac nmos_pole when nmos_deg=-45
let pmos_pole_mhz = pmos_pole/1e6
let nmos_pole_mhz = nmos_pole/1e6
echo "pmos_pole_mhz = $&pmos_pole_mhz"
echo "nmos_pole_mhz = $&nmos_pole_mhz"
alter vprobe ac = 0

* NMOS node's own pole, from a current into n3, and the PMOS output composites' lag
* n3 against n2 lags by the n3 node and by the composite's inner node between the gate and
* its drain current. The rest of its 45 degrees, after the node's phase at the same
* frequency, is read as one pole of the composite.
alter inode ac = 1
ac dec 40 1k 1g
let node_deg = 180/pi*cph(v(xopen.n3))
meas ac nmos_node when node_deg=-45
let mirror_deg = {$mirror_run}.nmos_deg
meas ac mirror_pole when mirror_deg=-45
meas ac node_at_pole find node_deg when mirror_deg=-45
let composite_deg = node_at_pole + 45
let composite_mhz = mirror_pole/tan(pi/180*composite_deg)/1e6
let nmos_node_mhz = nmos_node/1e6
echo "nmos_node_mhz = $&nmos_node_mhz"
echo "composite_mhz = $&composite_mhz"
alter inode ac = 0

* output network, the input at AC ground: the whole load at 100 kHz, the Rz zero where cz
* follows vout by 45 degrees, and Cc from the real part of the admittance at five times the zero
alter iload ac = 1
ac dec 40 10k 1g
let admittance = 1/v(outopen)
let susceptance = imag(admittance)
let conductance = real(admittance)
let load_deg = 180/pi*cph(v(xopen.cz)/v(outopen))
meas ac zero when load_deg=45
meas ac load_100k find susceptance at=100k
let load_pf = 1e12*load_100k/(2*pi*100k)
let high = 5*zero
meas ac real_high find conductance at=high
let zero_mhz = zero/1e6
let cc_pf = 1e12*real_high*26/(25*2*pi*zero)
echo "load_pf = $&load_pf"
echo "zero_mhz = $&zero_mhz"
echo "cc_pf = $&cc_pf"
alter iload ac = 0

* capacitance at inn and of Cs, at 1 MHz
alter vminusforce ac = 1
alter vsample ac = 1
ac lin 1 1meg 1meg
let inn_ff = 1e15*imag(-i(vminusforce))/(2*pi*1meg)
let gm_us = 1e6*abs(i(vforce))
echo "gm_us = $&gm_us"
let cs_pf = 1e12*imag(-i(vsample))/(2*pi*1meg)
echo "inn_ff = $&inn_ff"
echo "cs_pf = $&cs_pf"
alter vminusforce ac = 0
alter vsample ac = 0

* track loop at vcm
alter vinjecttrack ac = 1
ac dec 40 1k 1g
set voltage_run = "$curplot"
let voltage_ratio = -v(xtrack)/v(inntrack)
alter vinjecttrack ac = 0
alter iinjecttrack ac = 1
ac dec 40 1k 1g
let forward = -i(vinjecttrack)
let current_ratio = (1 - forward)/forward
let loop = ({$voltage_run}.voltage_ratio*current_ratio - 1)/({$voltage_run}.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac track_fc when loop_db=0
meas ac track_phase find loop_deg when loop_db=0
let track_pm_deg = 180 + track_phase
let track_fc_mhz = track_fc/1e6
echo "track_fc_mhz = $&track_fc_mhz"
echo "track_pm_deg = $&track_pm_deg"
alter iinjecttrack ac = 0

* input-referred noise at vout = 0.9 V, written for the model to integrate
noise v(outopen) vplusopen dec 20 1k 1g
setplot previous
wrdata ota_noise.txt inoise_spectrum
let noise_points = length(frequency)
echo "noise_points = $&noise_points"

* thermal noise of the res_high_po against 4kTR
* The OTA's noise includes Rz only if the kit's poly resistors are noisy in .noise.
ac lin 1 1meg 1meg
let resistor_ohm = abs(v(resistor))
echo "resistor_ohm = $&resistor_ohm"
noise v(resistor) icheck lin 2 1meg 2meg
setplot previous
let resistor_density = onoise_spectrum[0]
echo "resistor_density = $&resistor_density"
.endc
.end
