* separate model blocks closing the loop at n = @ratio@
@model@
vsupply vdd 0 @vdd@
von on 0 @vdd@
voff off 0 0
vext ext 0 @ext@
vp0 p0 0 @p0@
vp1 p1 0 @p1@
vp2 p2 0 @p2@
vref src 0 pulse(0 @vdd@ 10n 80p 80p 9.92n 20n)
rref src ref 50
vrelease rst 0 pwl(0 @vdd@ 50n @vdd@ 50.1n 0)
vopen open 0 pwl(0 0 50n 0 50.1n @vdd@)
xpfd vdd 0 ref div_clk open rst up upb dn dnb lockwin goodwin kg_pfd_model
xcplf vdd 0 open up upb dn dnb off off off off vcn off kg_cplf_model
xvco vdd 0 vcn off on @bits@ clk_out div_in strobe kg_vco_model
xdiv vdd 0 div_in rst p0 p1 p2 ext div_clk kg_div_model
cout clk_out 0 100f
cstrobe strobe 0 100f
cdiv div_clk 0 10f
.ic v(vcn)=@vstart@ v(xcplf.cap)=@vstart@
.control
set num_threads=1
set wr_singlescale
@osdi@
tran 20p 2u 0 50p
wrdata blocks.txt v(ref) v(div_clk) v(vcn) v(lockwin) v(clk_out)
.endc
.end
