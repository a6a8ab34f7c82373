* model bench, clk_out after a supply step, the ring's measured frequency offset on push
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

* frequency offset of the ring, and the same breakpoints at zero in the run without the step
@push@

xpll vdd 0 ref open on open on off rst @bits@ off off off off clk_out div_clk lockwin goodwin vcn strobe push
+ kg_pll_push_model clock=0
cdiv div_clk 0 10f
clock lockwin 0 5f
cgood goodwin 0 5f
.ic v(vcn)=@vlock@ v(xpll.cap)=@vlock@
.control
set num_threads=1
set wr_singlescale
* reltol applies to the oscillator's phase, thousands of cycles by the end of the run, so 1e-8 keeps
* its error to tens of femtoseconds; at 1e-6 a rising and a falling step already differ by 6 %, and
* at 1e-7 they still differ by more than 4 % at some edges
option reltol=1e-8
@osdi@
tran 20p @stop@ 0 @step@
wrdata @data@ v(div_clk)
.endc
.end
