* model fit, charge of kg_pfd and kg_cp for each second of phase offset
@header@
vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}
vground vss 0 0
von on 0 {vdd}
voff off 0 0
.subckt driver y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* one detector and pump for each offset, the clocks through 100 Ohm and a kit inverter as in the
* detector run, the pump's output held at the lock voltage
@detectors@

.options method=trap
.control
set num_threads=1
set wr_singlescale
option klu
tran 5p @stop@ 0 @step@
wrdata @data@ @currents@
.endc
.end
