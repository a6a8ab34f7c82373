* model bench, reference phase modulation through the closed loop model
@model@
vsupply vdd 0 @vdd@
von on 0 @vdd@
voff off 0 0

* rising edges sit on breakpoints just above the threshold, so the detector reads their exact times
@reference@
rref src ref 50

* release of the divider and detector, opening of the reference and pump
vrelease rst 0 pwl(0 @vdd@ @release@ @vdd@ @release_end@ 0)
vopen open 0 pwl(0 0 @release@ 0 @release_end@ @vdd@)

xpll vdd 0 ref open on open on off rst @bits@ off off off off clk_out div_clk lockwin goodwin vcn strobe kg_pll_model clock=0
cdiv div_clk 0 10f
clock lockwin 0 5f
cgood goodwin 0 5f
.ic v(vcn)=@vlock@ v(xpll.cap)=@vlock@
.control
set num_threads=1
set wr_singlescale
option reltol=1e-5
@osdi@
tran 20p @stop@ 0 @step@
wrdata loop.txt v(div_clk) v(vcn)
.endc
.end
