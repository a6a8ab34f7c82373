* kg_bias start-up, supply step and loop kick, loaded by kg_cp
@header@

* the pump is the load with both of its switches dumping, and a copy of its up leg reads the current

* a: supply ramped slowly with the enable tied to it
vdda vdda 0 pwl(0 0 @ramp@ @vdd@)
xbiasa vdda 0 vdda vbpa vbna vbpca vbnca kg_bias
xcpa vdda 0 vdda 0 vdda 0 vdda vbpa vbna vbpca vbnca outa kg_cp
vouta outa 0 @vout@
@copy_a@
vcopya copya 0 @vout@

* b: enable after the supply, then a supply step and a kick into the core
vddb vddb 0 pwl(0 @vdd@ @step_at@ @vdd@ @step_end@ @vdd_high@)
ven enb 0 pwl(0 0 @enable_at@ 0 @enable_end@ @vdd@)
ren enb en_b 1k
xbiasb vddb 0 en_b vbpb vbnb vbpcb vbncb kg_bias
xcpb vddb 0 en_b 0 vddb 0 vddb vbpb vbnb vbpcb vbncb outb kg_cp
voutb outb 0 @vout@
@copy_b@
vcopyb copyb 0 @vout@
ikick xbiasb.drive 0 pulse(0 @kick@ @kick_at@ 100p 100p 2n 1)

.options method=trap reltol=1e-4
.control
set num_threads=1
tran @tstep@ @stop@
let pump_a = abs(i(vcopya))
let pump_b = abs(i(vcopyb))
set wr_singlescale
wrdata @data@ pump_a pump_b
.endc
.end
