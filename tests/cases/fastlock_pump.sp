* behavioural pump with the fast-lock boost, one pump a pulse width, outputs held
vsupply vdd 0 1.8
von on 0 1.8
voff off 0 0
vshort short 0 pulse(0 1.8 5n 20p 20p 0.3n 20n)
vlong long 0 pulse(0 1.8 5n 20p 20p 2n 20n)
vlate late 0 pulse(0 1.8 5n 20p 20p 2n 20n)
nshort vdd 0 on short off outshort capshort off pump
nlong vdd 0 on long off outlong caplong off pump
ndown vdd 0 on off late outdown capdown off pump
vholdshort outshort 0 0.9
vholdlong outlong 0 0.9
vholddown outdown 0 0.9
.model pump kg_cplf_va icp_up=25u icp_dn=20u filter=0 boost=@boost@ boost_after=0.5n
.control
set num_threads=1
set wr_singlescale
@osdi@
tran 5p 45n 0 5p
wrdata pump.txt i(vholdshort) i(vholdlong) i(vholddown)
.endc
.end
