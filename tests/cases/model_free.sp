* kg_pll_model free-running, pump off and filter held at the preset voltage
@model@
vsupply vdd 0 @vdd@
von on 0 @vdd@
voff off 0 0
vext ext 0 @ext@
vp0 p0 0 @p0@
vp1 p1 0 @p1@
vp2 p2 0 @p2@
vrelease rst 0 pwl(0 @vdd@ 20n @vdd@ 20.1n 0)
vbias bias 0 pwl(0 0 5n 0 5.1n @vdd@)
xpll vdd 0 off off bias off on on rst @bits@ p0 p1 p2 ext clk_out div_clk lockwin goodwin vcn strobe kg_pll_model clock=1
cout clk_out 0 100f
cdiv div_clk 0 10f
.control
set num_threads=1
set wr_singlescale
@osdi@
tran 10p @stop@ 0 50p
wrdata free.txt v(clk_out) v(div_clk) v(vcn)
.endc
.end
