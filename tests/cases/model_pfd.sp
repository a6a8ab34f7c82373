* kg_pfd_model edges and lock window at fixed offsets of the divided clock
@model@
vsupply vdd 0 @vdd@
von on 0 @vdd@
vrst rst 0 pwl(0 @vdd@ 2n @vdd@ 2.1n 0)
vref ref 0 pulse(0 @vdd@ 5n 50p 50p 9.95n 20n)
@stages@
.control
set num_threads=1
set wr_singlescale
@osdi@
tran 1p 110n 0 1p
wrdata pfd.txt @vectors@
.endc
.end
