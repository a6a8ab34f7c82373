* kagelo wake from standby, kg_pll on transistors
@header@
.include @levels@/kg_div.spice
.include @levels@/kg_vco.spice
.include @levels@/kg_pll.spice

vsup vdd 0 {vdd}
vbench vb 0 {vdd}
von on 0 {vdd}
voff off 0 0

* reference through two kit inverters, running all through standby
vsrc src 0 pulse(0 {vdd} @ref_delay@ 80p 80p @ref_high@ @ref_period@)
xn1 srcb src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 srcb src vb vb sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 ref srcb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 ref srcb vb vb sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cref ref 0 10f

* sequencer outputs, each one flop delay after its reference edge
vbias biass 0 pwl(0 0 @t_enable@ 0 @t_enable_done@ {vdd})
rbias biass bias_en @source_ohms@
vring rings 0 pwl(0 0 @t_enable@ 0 @t_enable_done@ {vdd})
rring rings ring_en @source_ohms@
vpreset presets 0 pwl(0 0 @t_enable@ 0 @t_enable_done@ {vdd} @t_preset_off@ {vdd} @t_preset_off_done@ 0)
rpreset presets preset @source_ohms@
vrelease releases 0 pwl(0 {vdd} @t_release@ {vdd} @t_release_done@ 0)
rrelease releases div_rst @source_ohms@
* the reference is opened half a cycle later, on the falling edge, while it is low
vopen opens 0 pwl(0 0 @t_open@ 0 @t_open_done@ {vdd})
ropen opens ref_en @source_ohms@
vpump pumps 0 pwl(0 0 @t_release@ 0 @t_release_done@ {vdd})
rpump pumps cp_en @source_ohms@

* band and divide ratio held from the registers
xpll vdd 0 ref ref_en bias_en cp_en ring_en preset div_rst @band_bits@ off off off off
+ clk_out div_clk lockwin goodwin vcn strobe kg_pll
cout clk_out 0 100f
cstrobe strobe 0 100f
cdiv div_clk 0 10f
clock lockwin 0 5f
cgood goodwin 0 5f

.options method=trap
.control
set num_threads=1
set wr_singlescale
* klu, about a third faster than the sparse solver on the ring; where klu fails an operating point
* of the ring on kg_reg, spice.run runs the deck again with the sparse solver
option klu
save @saves@
tran 5p @stop@ 0 @max_step@
wrdata wake.txt @saves@
.endc
.end
