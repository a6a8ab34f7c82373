* model fit, kg_reg alone into the ring's current, for the time constant of its reference filter
@header@
vsupply vdd 0 pwl(0 {vdd} @at@ {vdd} @at_end@ {vdd-@drop@})
vground vss 0 0
xbias vdd vss vdd vbp vbn vbpc vbnc kg_bias
cwvbp vbp vss 10f
xreg vdd vss vbp vreg kg_reg
* about 1.7 mA, a load of the ring's size; the filter's time constant does not depend on it
xload vreg vss vss sky130_fd_pr__res_high_po w=1 l=@load_l@
.control
set num_threads=1
set wr_singlescale
* gear, because trap rings from point to point on kg_reg's loop at the long steps of this run
option method=gear reltol=1e-4
tran 10n @stop@ 0 @max_step@
wrdata reg.txt v(vreg)
.endc
.end
