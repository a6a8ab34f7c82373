* @title@ alone on a held vreg, driven by seven ring phases and the other cell's set and reset edges
@header@
.include @obuf@

vsupply vdd 0 @supply@
vground vss 0 0

* ring phases, each through its source impedance into two input loads as in kg_vco
@phases@

* the other cell's set and reset edges into the stop inputs
@cross@

@cell@

* the other cell's stop input on each edge output, 1.68/0.15 pmos and 0.42/0.15 nmos gates as in both cells
xstop_set_p vdd set_edge vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xstop_set_n vss set_edge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
xstop_reset_p vdd reset_edge vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1
xstop_reset_n vss reset_edge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* clk_out's and the strobe's load
cout out vss 100f

.options method=trap

.control
set num_threads=1
set wr_singlescale
option klu
option reltol=1e-4
tran @step@ @stop@ 0 @step@
wrdata @wave@ v(out) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(set_stop) v(reset_stop)
.endc
.end
