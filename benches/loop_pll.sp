* kagelo closed loop at N = 16
@header@
@levels@
@top@

* every block of kg_pll runs from vsup, the one source that the supply-step runs move
vsup vdd 0 @supply@
vbench vb 0 {vdd}
von on 0 {vdd}
voff off 0 0

* reference through two kit inverters
vsrc src 0 @ref_source@
xn1 srcb src 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 srcb src vb vb sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 ref srcb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 ref srcb vb vb sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cref ref 0 10f

* the bias runs from the operating point and the ring starts from standby
vring rings 0 pwl(0 0 @t_ring@ 0 @t_ring_done@ {vdd})
rring rings ring_en 1k

* the divider and detector are released apart from the reference gate, so that the first divided
* edge can be placed close to a reference edge whatever the divider's latency
vrelease releases 0 pwl(0 {vdd} @t_release@ {vdd} @t_release_done@ 0)
rrelease releases div_rst 1k
vopen opens 0 pwl(0 0 @t_open@ 0 @t_open_done@ {vdd})
ropen opens ref_en 1k

* the pump is enabled from the start, because its enable kicks vcn by about 2 mV, and the
* detector held in reset keeps it off until the release
xpll vdd 0 ref ref_en on on ring_en off div_rst @band_bits@ off off off off
+ clk_out div_clk lockwin goodwin vcn strobe @cell@
cout clk_out 0 100f
cstrobe strobe 0 100f
cdiv div_clk 0 10f
clock lockwin 0 5f
cgood goodwin 0 5f
@hold@
.ic @start@

.options method=trap reltol=@reltol@
.control
set num_threads=1
set wr_singlescale
* klu, about a third faster than the sparse solver on the ring; where klu fails an operating point
* of the ring on kg_reg, spice.run runs the deck again with the sparse solver
option klu
@osdi@
save @saves@
tran 5p @stop@ 0 @max_step@
wrdata @data@ @saves@
.endc
.end
