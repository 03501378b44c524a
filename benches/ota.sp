* OTA open-loop gain and mirror poles

.option num_threads=1

* supplies and bias
vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias ibias 0 diode vbn vdd 0 bias

* OTA into the DAC load
vcm inp 0 0.9
xdut inp inn out vbn vdd 0 ota
xdac out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* close the loop at DC only
* The level shift sets the output level while both inputs stay at vcm.
vshift out shifted 0
lfeedback shifted inn 1e6
cinject inn probe 1
vprobe probe 0 dc 0 ac 1

.control
let levels = vector(3)
let levels[0] = 0.5
let levels[1] = 0.9
let levels[2] = 1.3
let gains = vector(3)
let found = vector(4)
let index = 0
while index < 3
  let shift = levels[index] - 0.9
  alter vshift dc = $&shift
  ac dec 40 10 1g
  let loop = -v(out)/v(inn)
  let loopdb = db(loop)
  meas ac gain_here find loopdb at=10
  let gains[index] = gain_here
  if index = 1
    let loopdeg = 180/pi*cph(loop)
    meas ac fc when loopdb=0
    meas ac phase_fc find loopdeg when loopdb=0
    let pdeg = 180/pi*cph(-v(xdut.n2)/v(inn))
    meas ac pole_p when pdeg=-45
    let ndeg = 180/pi*cph(-v(xdut.n3)/v(xdut.n2))
    meas ac pole_n when ndeg=-45
    let found[0] = fc
    let found[1] = 180 + phase_fc
    let found[2] = pole_p
    let found[3] = pole_n
  end
  let index = index + 1
end

* figures
let gain_05_db = gains[0]
let gain_09_db = gains[1]
let gain_13_db = gains[2]
let gain_min_db = vecmin(gains)
let fc_mhz = found[0]/1e6
let pm_deg = found[1]
let pole_p_ratio = found[2]/found[0]
let pole_n_ratio = found[3]/found[0]
echo "gain_05_db = $&gain_05_db"
echo "gain_09_db = $&gain_09_db"
echo "gain_13_db = $&gain_13_db"
echo "gain_min_db = $&gain_min_db"
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
echo "pole_p_ratio = $&pole_p_ratio"
echo "pole_n_ratio = $&pole_n_ratio"
.endc
.end
