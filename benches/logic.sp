* kg_ctrl co-simulated around the loop model
* the behavioural loop needs no kit models
@model@

vsupply vdd 0 @vdd@

* reference with real edges through its source impedance
@reference@
rreference source ref 50
creference ref 0 20f

xpll vdd 0 ref ref_en bias_en cp_en ring_en preset div_rst band0 band1 band2 band3
+ div_p0 div_p1 div_p2 div_ext clk_out div_clk lockwin goodwin vcn strobe kg_pll_model clock=@clock@
cload clk_out 0 100f
cstrobe strobe 0 100f

@logic@

.control
set num_threads=1
@osdi@
tran @step@ @stop@ 0 @max_step@
@measures@
.endc
.end
