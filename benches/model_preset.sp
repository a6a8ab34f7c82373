* model fit, preset voltage of kg_lf
@header@
vsupply vdd 0 {vdd}
vpreset preset 0 {vdd}
xlf vdd 0 vcn preset kg_lf
.control
set num_threads=1
op
let preset_vcn = v(vcn)
print preset_vcn
.endc
.end
