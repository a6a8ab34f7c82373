* kg_vco tuning ramps, start-up modes and supply pushing
@header@
.include @vco@

vsupply vdd 0 {vdd}
vring vddr 0 pwl(0 {vdd} 1 {vdd})
vground vss 0 0
* kg_bias on the ring's supply, as in kg_pll, with its current read apart from kg_vco's
vbiasmeter vddr vddb 0
xbias vddb vss vddb vbp vbn vbpc vbnc kg_bias
cwvbp vbp vss 10f

* enable, band code and control through source impedances
venable enable 0 pwl(0 0 1 0)
renable enable ring_en 1k
vband0 bandin0 0 pwl(0 0 1 0)
rband0 bandin0 band0 1k
vband1 bandin1 0 pwl(0 0 1 0)
rband1 bandin1 band1 1k
vband2 bandin2 0 pwl(0 0 1 0)
rband2 bandin2 band2 1k
vband3 bandin3 0 pwl(0 0 1 0)
rband3 bandin3 band3 1k
vcontrol control 0 pwl(0 0.5 1 0.5)
rcontrol control vcn 1k
cfilter vcn vss 0.66p

xvco vddr vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in strobe kg_vco
cout clk_out vss 100f
cstrobe strobe vss 100f

* the divider's first cell loads the buffer, and the rest of the chain runs far slower
xdivider vdd vss div_in vss vss vss fout modout vss kg_div23
cdivider fout vss 5f

.control
set num_threads=1
set wr_singlescale
* the sparse solver: klu fails the operating points of some of this bench's sessions on kg_reg
* (the pushing session at tt_1v80_27C and ff_1v89_105C, the curves at ss_1v71_m40C), and a
* second run on the sparse solver would cost more than klu saves
* reltol 1e-3 is enough for frequency at 40 steps a cycle, and 1e-4 costs several times the CPU
option reltol=1e-3
@runs@
.endc
.end
