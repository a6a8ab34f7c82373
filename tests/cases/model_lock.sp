* kg_pll_model wake into lock at n = 16 from the preset
@model@
vsupply vdd 0 @vdd@
von on 0 @vdd@
voff off 0 0
vref src 0 pulse(0 @vdd@ 10n 80p 80p 9.92n 20n)
rref src ref 50
cref ref 0 10f
vpreset preset 0 pwl(0 @vdd@ 300n @vdd@ 300.1n 0)
vrelease rst 0 pwl(0 @vdd@ 310n @vdd@ 310.1n 0)
vopen open 0 pwl(0 0 310n 0 310.1n @vdd@)
xpll vdd 0 ref open on open on preset rst @bits@ off off off off clk_out div_clk lockwin goodwin vcn strobe kg_pll_model clock=@clock@
cout clk_out 0 100f
cdiv div_clk 0 10f
clock lockwin 0 5f
cgood goodwin 0 5f
.control
set num_threads=1
set wr_singlescale
@osdi@
tran 20p @stop@ 0 200p
wrdata lock.txt v(ref) v(div_clk) v(vcn) v(lockwin) v(clk_out)
.endc
.end
