* Output conductance and mirror pole of composites
$header
.option num_threads=1
.option reltol=1e-5 abstol=1e-15

vdd vdd 0 $vdd

* composites at their operating points
$devices

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
wrdata composite_op.txt $op_vectors
ac dec 20 1 1g
wrdata composite_ac.txt $ac_vectors
.endc
.end
