* kagelo loop bench, divider delay at the locked input rate
@header@
.include @levels@/kg_vco.spice
.include @levels@/kg_div.spice

vsup vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* input through its source resistance and the divider buffer of kg_vco
vsrc src 0 pulse(0 {vdd} @in_delay@ @in_edge@ @in_edge@ @in_high@ @in_period@)
rsrc src srcr 100
xbuf vdd 0 srcr div_in kg_obuf
cwire div_in 0 5f

vrelease releases 0 pwl(0 {vdd} @t_release@ {vdd} @t_release_done@ 0)
rrelease releases div_rst 1k
xdiv vdd 0 div_in div_rst off off off off div_clk kg_div

* the detector is the divider's load, with the wire of kg_pll and the loop bench's own 10 fF, so that
* the detector gain run replays the divided clock as the loop drives it
cwclk div_clk 0 20f
xpfd vdd 0 off div_clk off on up upb dn dnb lockwin goodwin kg_pfd

.options method=trap
.control
set num_threads=1
set wr_singlescale
option klu
save v(div_in) v(div_clk)
tran 5p @stop@ 0 @max_step@
wrdata divider.txt v(div_in) v(div_clk)
.endc
.end
