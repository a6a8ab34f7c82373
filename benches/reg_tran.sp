* kg_reg wake, load steps and supply step, into a ring-like load
@header@

* the enable and the load switch's gate come from shared edges, each copy through its own source impedance
ven en 0 pwl(0 0 @enable_at@ 0 @enable_end@ @vdd@)
vgate gate 0 pwl(0 0 @enable_at@ 0 @on_end@ @vdd@ @off_at@ @vdd@ @off_end@ 0 @back_at@ 0 @back_end@ @vdd@)

* a: vdd dropped once the load steps are over
vdda vdda 0 pwl(0 @vdd@ @supply_at@ @vdd@ @supply_end@ @vdd_low@)
rena en en_a 1k
xbiasa vdda 0 en_a vbpa vbna vbpca vbnca kg_bias
xrega vdda 0 vbpa vrega kg_reg
@pump_a@
rgatea gate gate_a @gate_ohms@
vloada vrega loada 0
xloada loada swa 0 sky130_fd_pr__res_high_po W=@load_width@ L=@load_length@ mult=@load_units@ m=@load_units@
xswa swa gate_a 0 0 @switch@
xdecapa 0 vrega 0 0 @decap@

* b: the same without the drop
vddb vddb 0 @vdd@
renb en en_b 1k
xbiasb vddb 0 en_b vbpb vbnb vbpcb vbncb kg_bias
xregb vddb 0 vbpb vregb kg_reg
@pump_b@
rgateb gate gate_b @gate_ohms@
vloadb vregb loadb 0
xloadb loadb swb 0 sky130_fd_pr__res_high_po W=@load_width@ L=@load_length@ mult=@load_units@ m=@load_units@
xswb swb gate_b 0 0 @switch@
xdecapb 0 vregb 0 0 @decap@

.options method=trap reltol=1e-4
.control
set num_threads=1
tran @tstep@ @stop@ 0 @tmax@
let load_b = i(vloadb)
let en_b = v(xregb.en)
let gate_b = v(xregb.gate)
set wr_singlescale
wrdata @data@ vrega vregb load_b en_b gate_b
.endc
.end
