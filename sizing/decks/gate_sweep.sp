* Gate sweep of single devices
$header
.option num_threads=1
.option reltol=1e-5 abstol=1e-15

* sweep control and supplies
vdd vdd 0 $vdd
vctl ctl 0 0
egn gn 0 ctl 0 1
egp vdd gp ctl 0 1
vdn dn 0 $drain
vdp vdd dp $drain

* devices with source current sense
$devices

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vctl 0 $vdd 0.002
wrdata gate_sweep.txt $vectors
.endc
.end
