* kg_vco quarter-cycle strobe against clk_out, at the lock voltage and both ends of the control window
@header@
.include @vco@
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd vbp vbn vbpc vbnc kg_bias
cwvbp vbp vss 10f
venable enable 0 pwl(0 0 1n 0 1.1n {vdd})
renable enable ring_en 1k
vcontrol control 0 0.8
rcontrol control vcn 1k
cfilter vcn vss 0.66p
@bands@
xvco vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in strobe kg_vco

* both outputs drive the same load
cout clk_out vss 100f
cstrobe strobe vss 100f

* the first divider cell loads the divider buffer
xdivider vdd vss div_in vss vss vss fout modout vss kg_div23
cdivider fout vss 5f

.options method=trap

.control
set num_threads=1
set wr_singlescale
* klu, about a third faster than the sparse solver on the ring; where klu fails an operating point
* of the ring on kg_reg, spice.run runs the deck again with the sparse solver
option klu
option reltol=1e-4
* the band sections' inner nodes float in standby, which stalls the operating point
option rshunt=1e12
@runs@
.endc
.end
