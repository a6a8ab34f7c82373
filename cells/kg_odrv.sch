v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -160 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {kg_obuf's first stage, so the ring node sees the load of every other node} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=d2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {taper of about 2.6 a stage from kg_obuf's first stage to the output} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 150 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 320 120 0 1 {name=l14 lab=d2}
C {devices/lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 lab=d2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=d3}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M6 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l21 lab=d2}
C {devices/lab_pin.sym} 620 120 0 1 {name=l22 lab=d3}
C {devices/lab_pin.sym} 620 180 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 W=14 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l25 lab=d3}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
T {drives 100 fF to the full vreg swing at ss_1v71_m40C, 110 ps from 20 to 80 %; kg_obuf's 4/2 um stage reached 0.99 V of 1.52 V there} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M8 W=7 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 150 0 0 {name=l29 lab=d3}
C {devices/lab_pin.sym} 920 120 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 920 180 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 150 0 1 {name=l32 lab=vss}
C {devices/capa.sym} 1300 80 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l33 lab=mid}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l34 lab=vss}
T {wire between stages} 1320 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 80 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 50 0 1 {name=l35 lab=d2}
C {devices/lab_pin.sym} 1500 110 0 1 {name=l36 lab=vss}
C {devices/capa.sym} 1700 80 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 50 0 1 {name=l37 lab=d3}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l38 lab=vss}
