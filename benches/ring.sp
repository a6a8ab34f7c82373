* kg_ring alone at the top of its range: band 15, vcn 1.2 V, vcp at vdd - vcn
@header@
.include @obuf@

vsupply vdd 0 {vdd}
vground vss 0 0

* enable, band code and both control voltages through source impedances
venable enable 0 pwl(0 0 @enable_at@ 0 @enable_end@ {vdd})
renable enable en 1k
vband0 bandin0 0 {vdd}
rband0 bandin0 band0 1k
vband1 bandin1 0 {vdd}
rband1 bandin1 band1 1k
vband2 bandin2 0 {vdd}
rband2 bandin2 band2 1k
vband3 bandin3 0 {vdd}
rband3 bandin3 band3 1k
vcontrol control 0 1.2
rcontrol control vcn 1k
cfilter vcn vss 0.66p
vcomplement complement 0 {vdd - 1.2}
rcomplement complement vcp 1k
cholder vcp vss 0.66p

xring vdd vss vcn vcp en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 kg_ring

* first buffer on every node; p0's drives the clock output load, the others a small stub
xout0 vdd vss p0 out0 kg_obuf
xout1 vdd vss p1 out1 kg_obuf
xout2 vdd vss p2 out2 kg_obuf
xout3 vdd vss p3 out3 kg_obuf
xout4 vdd vss p4 out4 kg_obuf
xout5 vdd vss p5 out5 kg_obuf
xout6 vdd vss p6 out6 kg_obuf
cout0 out0 vss 100f
cout1 out1 vss 5f
cout2 out2 vss 5f
cout3 out3 vss 5f
cout4 out4 vss 5f
cout5 out5 vss 5f
cout6 out6 vss 5f

* second buffer input on every node, as kg_vco's strobe halves and pair buffers give, outputs open
xpair0 vdd vss p0 pair0 kg_obuf
xpair1 vdd vss p1 pair1 kg_obuf
xpair2 vdd vss p2 pair2 kg_obuf
xpair3 vdd vss p3 pair3 kg_obuf
xpair4 vdd vss p4 pair4 kg_obuf
xpair5 vdd vss p5 pair5 kg_obuf
xpair6 vdd vss p6 pair6 kg_obuf

.control
set num_threads=1
set wr_singlescale
option klu
option reltol=1e-3
tran @step@ @stop@ 0 @step@
wrdata ring.txt v(p0) v(p3)
.endc
.end
