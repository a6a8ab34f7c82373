* model fit, pump output current after each pulse
@header@
vsupply vdd 0 {vdd}
vground vss 0 0
von on 0 {vdd}
voff off 0 0

* one pump for each width of a side, each with its own bias as in the loop and its output held at the
* lock voltage; the pulses have the detector model's edges
@pumps@

.options method=trap
.control
set num_threads=1
set wr_singlescale
option klu
tran 5p @stop@ 0 @step@
wrdata @data@ @currents@
.endc
.end
