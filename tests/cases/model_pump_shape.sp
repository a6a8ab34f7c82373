* shaped pump model against its own description, output held
@model@
vsupply vdd 0 @vdd@
von on 0 @vdd@
voff off 0 0
vup up 0 pulse(0 @vdd@ @start@ @edge@ @edge@ @high@ @period@)
vupb upb 0 pulse(@vdd@ 0 @start@ @edge@ @edge@ @high@ @period@)
xcplf vdd 0 on up upb off on off off off off out off kg_cplf_model filter=0
vhold out 0 0.8
.control
set num_threads=1
set wr_singlescale
@osdi@
tran 5p @stop@ 0 10p
wrdata shaped.txt i(vhold)
.endc
.end
