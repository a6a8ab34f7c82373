* noise budget, kg_cp noise current with both sources on, output held at the lock voltage
@header@
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss vdd vbp vbn vbpc vbnc kg_bias
* up and down asserted together, as during the detector's reset pulse in lock
xpump vdd vss vdd vdd vss vdd vss vbp vbn vbpc vbnc out kg_cp
vhold hold 0 @vlock@
lhold hold out 1e6
iinject 0 out dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
* KLU gives wrong .noise results, so the default sparse solver stays
option rshunt=1e12
op
let pump_net = i(vhold)
print pump_net
noise v(out) iinject dec 1 10k 10meg 1
setplot noise1
write pump_noise.raw
.endc
.end
