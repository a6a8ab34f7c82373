* model fit, pump currents, filter and generator with their loads on vcn
@header@
.include @vco@
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd vbp vbn vbpc vbnc kg_bias

* pump currents with the output held at the lock voltage
xup vdd vss vdd vdd vss vss vdd vbp vbn vbpc vbnc outup kg_cp
vholdup outup 0 @vlock@
xdn vdd vss vdd vss vdd vdd vss vbp vbn vbpc vbnc outdn kg_cp
vholddn outdn 0 @vlock@

* vcn with every block that loads it, the generator on and the ring stopped in the band; a ring held
* at its dc point in the middle of the rails multiplies its gate capacitance by the stages' gain
xpump vdd vss vdd vss vdd vss vdd vbp vbn vbpc vbnc vcn kg_cp
vpreset preset 0 0
xlf vdd vss vcn preset kg_lf
@bands@
xvco vdd vss vcn vbp vdd band0 band1 band2 band3 clk_out div_in strobe vss kg_vco_stopped
cout clk_out vss 100f
cstrobe strobe vss 100f
xdivider vdd vss div_in vss vss vss fout modout vss kg_div23
cdivider fout vss 5f
* the inductor holds vcn at the lock voltage against leakage and opens above a few hertz
vset set 0 @vlock@
lset set hold 1e6
rhold hold vcn 1m
itest vss vcn dc 0 ac 1
* C1's own preset path, probed at its node inside kg_lf, where the large switch and the divider act
itestc1 vss xlf.c1 dc 0

.control
set num_threads=1
set wr_singlescale
* klu, about a third faster than the sparse solver on the ring; where klu fails an operating point
* of the ring on kg_reg, spice.run runs the deck again with the sparse solver
option klu
option rshunt=1e12
* every operating point here needs gmin stepping, which starts again from zero, so the first
* plain attempt is skipped
option noopiter
op
let pump_up = i(vholdup)
let pump_dn = -i(vholddn)
let hold_vcn = v(vcn)
print pump_up pump_dn hold_vcn
ac dec 10 1k 10g
wrdata filter.txt v(vcn) v(xvco.vcp)
* an alter value in braces is dropped without an error, so the preset input is printed back
alter rhold = 1e15
alter vpreset dc = @vdd@
op
let preset_in = v(preset)
let preset_vcn = v(vcn)
let preset_c1 = v(xlf.c1)
print preset_in preset_vcn preset_c1
alter itest dc = 10u
op
let preset_load = v(vcn)
print preset_load
alter itest dc = 0
alter itestc1 dc = 10u
op
let preset_c1_load = v(xlf.c1)
print preset_c1_load
.endc
.end
