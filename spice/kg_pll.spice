* kagelo analog top
* the leaf cells come from the schematic netlists, kg_vco and kg_div from their own files

.subckt kg_pll vdd vss ref ref_en bias_en cp_en ring_en preset div_rst band0 band1 band2 band3
+ div_p0 div_p1 div_p2 div_ext clk_out div_clk lockwin goodwin vcn strobe
xbias vdd vss bias_en vbp vbn vbpc vbnc kg_bias
xpfd vdd vss ref div_clk ref_en div_rst up upb dn dnb lockwin goodwin kg_pfd
xcp vdd vss cp_en up upb dn dnb vbp vbn vbpc vbnc vcn kg_cp
xlf vdd vss vcn preset kg_lf
xvco vdd vss vcn vbp ring_en band0 band1 band2 band3 clk_out div_in strobe kg_vco
xdiv vdd vss div_in div_rst div_p0 div_p1 div_p2 div_ext div_clk kg_div

* wire loads between the blocks
cwup up vss 2f
cwupb upb vss 2f
cwdn dn vss 2f
cwdnb dnb vss 2f
* about 100 um of met1 from the bias to the pump and the ring header
cwvbp vbp vss 10f
* about 50 um from the divider buffer to the first divider cell
cwdiv div_in vss 5f
* about 100 um from the divider to the detector and the logic
cwclk div_clk vss 10f
.ends
