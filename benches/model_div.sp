* model fit, divider delay and release at n = 16
@header@
.include @divider@
vsupply vdd 0 {vdd}
vground vss 0 0
vclock src 0 pulse(0 {vdd} 0.2n 50p 50p @high@ @period@)
rsource src in 100
xbuffer vdd vss in fin kg_obuf
vreset rst 0 pwl(0 {vdd} @release@ {vdd} @release_end@ 0)
xdiv vdd vss fin rst vss vss vss vss fout kg_div
* the detector's input and about 100 um of wire
cload fout vss 13f
.control
set num_threads=1
set wr_singlescale
option reltol=1e-3
tran @step@ @stop@ 0 @step@
wrdata div.txt v(fin) v(fout)
.endc
.end
