* kg_vco

* the ring, the generator, the clock and strobe cells and every load of the ring's nodes run from vreg, so a step of
* vdd reaches the clock only through kg_reg's rejection; kg_reg mirrors kg_bias's vbp and runs whenever the bias does
.subckt kg_vco vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in strobe
xreg vdd vss vbp vreg kg_reg
xring vreg vss vcn vcp ring_en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 kg_ring
xvcp vreg vss ring_en vcn vcp kg_vcp
xdiv vreg vss p4 div_in kg_obuf

* clk_out sets on p5, p0, p0, p2 (0 deg) and resets on p6 and p1 (180 deg); each of its pulse terms ends
* on the strobe's next edge, and each of the strobe's on clk_out's
xedge vreg vss p5 p0 p2 p6 p1 strobe_set strobe_reset clock_set clock_reset clk_out kg_edge

* quarter-cycle strobe, set from p2 and p4 (90 deg) and reset from p5 and p3 (270 deg)
xstrobe vreg vss p2 p4 p5 p3 clock_reset clock_set strobe_set strobe_reset strobe kg_strobe

* every node carries two input loads of kg_obuf's size: p2, p4 and p5 have theirs in the cells and the divider
* buffer, so the other four get one buffer each
xload0 vreg vss p0 load0 kg_obuf
xload1 vreg vss p1 load1 kg_obuf
xload3 vreg vss p3 load3 kg_obuf
xload6 vreg vss p6 load6 kg_obuf
.ends kg_vco
