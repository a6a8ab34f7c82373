* model fit, detector delays and lock window
@header@
vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}
vground vss 0 0
von on 0 {vdd}
vrst rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
.subckt driver y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* both clocks through 100 Ohm and a kit inverter, so the sources are inverted; the divided
* period is longer, so its edge lags the reference a little more every cycle
vref refs 0 pulse({vdd} 0 @start@ 80p 80p @high@ @period@)
rref refs refr 100
xdref ref refr drive vss driver
vdiv divs 0 pulse({vdd} 0 @delay@ 80p 80p @divided_high@ @divided_period@)
rdiv divs divr 100
xddiv div divr drive vss driver

* the detector drives a pump, as in the loop
xbias vdd vss vdd vbp vbn vbpc vbnc kg_bias
vhold hold 0 {vdd/2}
xpfd vdd vss ref div on rst up upb dn dnb lockwin goodwin kg_pfd
clock lockwin vss 5f
cgood goodwin vss 5f
xcp vdd vss vdd up upb dn dnb vbp vbn vbpc vbnc hold kg_cp

.control
set num_threads=1
set wr_singlescale
option klu
tran @max_step@ @stop@ 0 @max_step@
wrdata pfd.txt v(ref) v(div) v(up) v(lockwin) v(goodwin)
.endc
.end
