* kg_pll_model and kg_pll_push_model free-running side by side, pump off and filter held at the preset voltage
@model@
vsupply vdd 0 @vdd@
von on 0 @vdd@
voff off 0 0
vrelease rst 0 pwl(0 @vdd@ 20n @vdd@ 20.1n 0)
vbias bias 0 pwl(0 0 5n 0 5.1n @vdd@)
vup up 0 @up@
vdown down 0 @down@
xplain vdd 0 off off bias off on on rst @bits@ off off off off plain plain_div plain_lock plain_good plain_vcn plain_strobe
+ kg_pll_model clock=1
xup vdd 0 off off bias off on on rst @bits@ off off off off faster faster_div faster_lock faster_good faster_vcn faster_strobe
+ up kg_pll_push_model clock=1
xdown vdd 0 off off bias off on on rst @bits@ off off off off slower slower_div slower_lock slower_good slower_vcn slower_strobe
+ down kg_pll_push_model clock=1
.control
set num_threads=1
set wr_singlescale
@osdi@
tran 10p @stop@ 0 50p
wrdata push_free.txt v(plain) v(faster) v(slower) v(plain_div) v(faster_div) v(slower_div)
.endc
.end
