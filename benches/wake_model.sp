* kagelo cold start, standby and wake, kg_ctrl co-simulated with the loop model
@model@

vsupply vdd 0 @vdd@

* reference with real edges through its source impedance
vreference source 0 pulse(0 @vdd@ @ref_delay@ 100p 100p @ref_high@ @ref_period@)
rreference source ref 50
creference ref 0 20f

* kg_ctrl outputs reach the loop through the wiring
@logic@
@wiring@

xpll vdd 0 ref ref_en bias_en cp_en ring_en preset div_rst band0 band1 band2 band3
+ div_p0 div_p1 div_p2 div_ext clk_out div_clk lockwin goodwin vcn strobe kg_pll_model clock=0
cload clk_out 0 100f
cstrobe strobe 0 100f

.control
set num_threads=1
set wr_singlescale
@osdi@
tran @step@ @stop@ 0 @max_step@
wrdata wake_model.txt v(ref) v(vcn)
.endc
.end
