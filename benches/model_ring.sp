* model fit, ring frequency at each band and control voltage
@header@
.include @vco@
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd vbp vbn vbpc vbnc kg_bias
venable enable 0 pwl(0 0 1n 0 1.1n {vdd})
renable enable ring_en 1k
vcontrol control 0 0.85
rcontrol control vcn 1k
cfilter vcn vss 0.66p
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
xvco vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in strobe kg_vco
cout clk_out vss 100f
cstrobe strobe vss 100f
* the first divider cell is the buffer's load
xdivider vdd vss div_in vss vss vss fout modout vss kg_div23
cdivider fout vss 5f
.control
set num_threads=1
set wr_singlescale
* klu, about a third faster than the sparse solver on the ring; where klu fails an operating point
* of the ring on kg_reg, spice.run runs the deck again with the sparse solver
option klu
option reltol=1e-3
* the band sections' inner nodes float in standby, which stalls the operating point
option rshunt=1e12
* every operating point here needs gmin stepping, which starts again from zero, so the first
* plain attempt is skipped
option noopiter
@runs@
.endc
.end
