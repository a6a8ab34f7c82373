* model bench, loop broken at the divided input of the detector
@model@
vsupply vdd 0 @vdd@
von on 0 @vdd@
voff off 0 0
@reference@
rref src ref 50
vrelease rst 0 pwl(0 @vdd@ @release@ @vdd@ @release_end@ 0)
vopen open 0 pwl(0 0 @release@ 0 @release_end@ @vdd@)

xpfd vdd 0 ref div_clk open rst up upb dn dnb lockwin goodwin kg_pfd_model
xcplf vdd 0 open up upb dn dnb off off off off vcn off kg_cplf_model

* tones in series on the divider's delay input, 1 V a ns; the loop stays closed at dc
@injection@
nosc vdd 0 vcn on @bits@ off off off off rst shift 0 clk_out div_clk kgm_oscillator clock=0
cdiv div_clk 0 10f
clock lockwin 0 5f
cgood goodwin 0 5f
.ic v(vcn)=@vlock@ v(xcplf.cap)=@vlock@
.control
set num_threads=1
set wr_singlescale
option reltol=1e-5
@osdi@
tran 20p @stop@ 0 @step@
wrdata break.txt v(div_clk) v(vcn)
.endc
.end
