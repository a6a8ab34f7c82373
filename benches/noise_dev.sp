* noise budget, device noise of kg_vco frozen at points of its cycle
@header@
.include @vco@
vsupply vdd 0 {vdd}
vground vss 0 0
vcontrol vcn 0 @vcn@
@bands@
xbias vdd vss vdd vbp vbn vbpc vbnc kg_bias
cwvbp vbp vss 10f
xvco vdd vss vcn vbp vdd band0 band1 band2 band3 clk_out div_in strobe kg_vco
cout clk_out vss 100f
cstrobe strobe vss 100f
cdivider div_in vss 3f

* every stage node held at its value in the cycle; the kicked one through an inductor, which is
* open above a few hertz, so the noise current into it is read with the rest of the ring held
@holds@
iinject 0 @node@ dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
* KLU gives wrong .noise results, so the default sparse solver stays
option rshunt=1e12
@runs@
.endc
.end
