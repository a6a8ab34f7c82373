* kg_vco

* vbp is kept for the port list of kg_pll and goes unused, because the ring has no header
.subckt kg_vco vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in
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
.ends kg_vco
