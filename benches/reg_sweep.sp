* kg_reg woken from standby into the ring group's load, then vdd swept across the supply range and back
@header@

vdd vdd 0 pwl(@supply@)

* the enable swings to vdd as kg_ctrl's output does, through the logic's source impedance
vedge edge 0 pwl(0 0 @enable_at@ 0 @enable_end@ 1)
ben enable 0 v=v(vdd)*v(edge)
ren enable en 1k

xbias vdd 0 en vbp vbn vbpc vbnc kg_bias
xreg vdd 0 vbp vreg kg_reg
@pump@

* the ring group at 800 MHz and its own decoupling
xload vreg 0 0 sky130_fd_pr__res_high_po W=@load_width@ L=@load_length@ mult=@load_units@ m=@load_units@
xdecap 0 vreg 0 0 @decap@

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
foreach temperature @temperatures@
  option temp=$temperature
  tran @tstep@ @stop@ 0 @tmax@
  let go = v(xreg.go)
  let rdy = v(xreg.rdy)
  let fb = v(xreg.fb)
  let ref = v(xreg.ref)
  let gate = v(xreg.gate)
  wrdata @data@_{$temperature}.txt vdd vreg go rdy fb ref gate
end
.endc
.end
