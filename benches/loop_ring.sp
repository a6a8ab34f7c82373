* kagelo loop bench, ring runs of kg_vco with kg_bias
@header@
.include @levels@/kg_vco.spice
.include @levels@/kg_div.spice

vsup vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* the bias runs from the operating point and the ring starts from standby
venable enables 0 pwl(0 0 @t_enable@ 0 @t_enable_done@ {vdd})
renable enables ring_en 1k
vcontrol control steps 0.8
* vcn steps through the table's points in one run
vsteps steps 0 pwl(0 0)
rcontrol control vcn 1k
cfilter vcn 0 0.66p
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0

xbias vdd 0 on vbp vbn vbpc vbnc kg_bias
xvco vdd 0 vcn vbp ring_en band0 band1 band2 band3 clk_out div_in strobe kg_vco
cout clk_out 0 100f
cstrobe strobe 0 100f
* the held divider is the divider buffer's load, as in kg_pll
cwire div_in 0 5f
xdiv vdd 0 div_in on off off off off div_clk kg_div
cdiv div_clk 0 10f

* preset voltage of the filter, read from the operating point
xpreset vdd 0 preset_vcn on kg_lf

.options method=trap
.control
set num_threads=1
set wr_singlescale
* klu, about a third faster than the sparse solver on the ring; where klu fails an operating point
* of the ring on kg_reg, spice.run runs the deck again with the sparse solver
option klu
@runs@
.endc
.end
