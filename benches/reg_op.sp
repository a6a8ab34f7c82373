* kg_reg standby and quiescent operating points, and the resistance of the load
@header@

* a: bias off
vdda vdda 0 @vdd@
vmeta vdda rega 0
xbiasa vdda 0 0 vbpa vbna vbpca vbnca kg_bias
xrega rega 0 vbpa vrega kg_reg
@pump_a@

* b: bias on, no external load
vddb vddb 0 @vdd@
vmetb vddb regb 0
venb enb 0 @vdd@
renb enb en_b 1k
xbiasb vddb 0 en_b vbpb vbnb vbpcb vbncb kg_bias
xregb regb 0 vbpb vregb kg_reg
@pump_b@

* two lengths of the load resistor, each through its own switch, at b's regulated voltage
vgate gate 0 @vdd@
vshort short 0 @vdd@
xshort short shortsw 0 sky130_fd_pr__res_high_po W=@load_width@ L=@short@ mult=@load_units@ m=@load_units@
xshortsw shortsw gate 0 0 @switch@
vlong long 0 @vdd@
xlong long longsw 0 sky130_fd_pr__res_high_po W=@load_width@ L=@long@ mult=@load_units@ m=@load_units@
xlongsw longsw gate 0 0 @switch@

.options method=trap reltol=1e-4
.control
set num_threads=1
op
let regulated = v(vregb)
alter vshort dc = regulated
alter vlong dc = regulated
op
let standby_a = i(vmeta)
let standby_gate = v(xrega.gate)
let standby_en = v(xrega.en)
let standby_vbp = v(vbpa)
let standby_vreg = v(vrega)
let active_a = i(vmetb)
let active_vreg = v(vregb)
let active_en = v(xregb.en)
let active_vbp = v(vbpb)
let active_ref = v(xregb.ref)
let active_fb = v(xregb.fb)
let short_a = -i(vshort)
let long_a = -i(vlong)
print standby_a standby_gate standby_en standby_vbp standby_vreg
print active_a active_vreg active_en active_vbp active_ref active_fb
print short_a long_a
.endc
.end
