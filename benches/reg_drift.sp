* kg_reg output impedance and the reference filter's drift after a supply step
@header@

* a: full load, vdd dropped after the start
vdda vdda 0 pwl(0 @vdd@ @supply_at@ @vdd@ @supply_end@ @vdd_low@)
vena ena 0 @vdd@
rena ena en_a 1k
xbiasa vdda 0 en_a vbpa vbna vbpca vbnca kg_bias
xrega vdda 0 vbpa vrega kg_reg
@pump_a@
vgatea gatea 0 @vdd@
rgatea gatea gate_a @gate_ohms@
xloada vrega swa 0 sky130_fd_pr__res_high_po W=@load_width@ L=@load_length@ mult=@load_units@ m=@load_units@
xswa swa gate_a 0 0 @switch@
xdecapa 0 vrega 0 0 @decap@
iproba 0 vrega dc 0 ac 1

* b: no external load
vddb vddb 0 @vdd@
venb enb 0 @vdd@
renb enb en_b 1k
xbiasb vddb 0 en_b vbpb vbnb vbpcb vbncb kg_bias
xregb vddb 0 vbpb vregb kg_reg
@pump_b@
xdecapb 0 vregb 0 0 @decap@
iprobb 0 vregb dc 0 ac 1

* gear, because trap rings from point to point on kg_reg's loop at the microsecond steps of this run
.options method=gear reltol=1e-4
.control
set num_threads=1
op
let full_vreg = v(vrega)
let full_ref = v(xrega.ref)
let full_fb = v(xrega.fb)
let full_vbp = v(vbpa)
let none_vreg = v(vregb)
let none_ref = v(xregb.ref)
let none_fb = v(xregb.fb)
let none_vbp = v(vbpb)
print full_vreg full_ref full_fb full_vbp none_vreg none_ref none_fb none_vbp
ac dec @ac_points@ @ac_start@ @ac_stop@
let zfull = mag(v(vrega))
let znone = mag(v(vregb))
set wr_singlescale
wrdata @impedance@ zfull znone
tran @drift_step@ @drift_stop@ 0 @drift_max@
let ref_a = v(xrega.ref)
wrdata @drift@ vrega ref_a
.endc
.end
