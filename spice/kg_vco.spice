* kg_vco

* vbp is kept for the port list of kg_pll and goes unused, because the ring has no header
.subckt kg_vco vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in strobe
xring vdd vss vcn vcp ring_en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 kg_ring
xvcp vdd vss ring_en vcn vcp kg_vcp
xout vdd vss p0 clk_out kg_obuf
xdiv vdd vss p4 div_in kg_obuf
* every node carries one buffer, so all fourteen edges see the same load
xload1 vdd vss p1 load1 kg_obuf
xload2 vdd vss p2 load2 kg_obuf
xload3 vdd vss p3 load3 kg_obuf
xload5 vdd vss p5 load5 kg_obuf
xload6 vdd vss p6 load6 kg_obuf
* quarter-cycle strobe from p2 (38.6 deg before the quarter) and p4 (12.9 deg after it)
xstrobe vdd vss p2 p4 strobe kg_strobe
* the strobe puts one more buffer input on p2 and p4, so every other node gets one too
xpair0 vdd vss p0 pair0 kg_obuf
xpair1 vdd vss p1 pair1 kg_obuf
xpair3 vdd vss p3 pair3 kg_obuf
xpair5 vdd vss p5 pair5 kg_obuf
xpair6 vdd vss p6 pair6 kg_obuf
.ends kg_vco
