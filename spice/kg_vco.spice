* kg_vco

* the ring, the generator, the clock driver and every buffer of the ring's nodes run from vreg, so a step of vdd reaches the
* clock only through kg_reg's rejection; kg_reg mirrors kg_bias's vbp and runs whenever the bias does
.subckt kg_vco vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in strobe
xreg vdd vss vbp vreg kg_reg
xring vreg vss vcn vcp ring_en band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 kg_ring
xvcp vreg vss ring_en vcn vcp kg_vcp
xout vreg vss p0 clk_out kg_odrv
xdiv vreg vss p4 div_in kg_obuf
* every node carries one buffer, so all fourteen edges see the same load
xload1 vreg vss p1 load1 kg_obuf
xload2 vreg vss p2 load2 kg_obuf
xload3 vreg vss p3 load3 kg_obuf
xload5 vreg vss p5 load5 kg_obuf
xload6 vreg vss p6 load6 kg_obuf
* quarter-cycle strobe from p2 (38.6 deg before the quarter) and p4 (12.9 deg after it)
xstrobe vreg vss p2 p4 strobe kg_strobe
* the strobe puts one more buffer input on p2 and p4, so every other node gets one too
xpair0 vreg vss p0 pair0 kg_obuf
xpair1 vreg vss p1 pair1 kg_obuf
xpair3 vreg vss p3 pair3 kg_obuf
xpair5 vreg vss p5 pair5 kg_obuf
xpair6 vreg vss p6 pair6 kg_obuf
.ends kg_vco
