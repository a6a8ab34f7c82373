v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -960 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -920 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -880 0 0 {name=p3 lab=vcn}
C {devices/ipin.sym} -400 -840 0 0 {name=p4 lab=preset}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=R1 W=1 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l1 lab=vcn}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l2 lab=c1}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l3 lab=vss}
T {loop zero, 18 kOhm with its heads, centred on the charge that kg_cp passes during a pulse} 240 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -600 0 0 {name=C1 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l4 lab=c1}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l5 lab=vss}
T {23 pF in 16 units of 1.44 pF} 560 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -600 0 0 {name=C2 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l6 lab=c1}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -600 0 0 {name=C3 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -630 0 1 {name=l8 lab=c1}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -600 0 0 {name=C4 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -630 0 1 {name=l10 lab=c1}
C {devices/lab_pin.sym} 1480 -570 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -600 0 0 {name=C5 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -630 0 1 {name=l12 lab=c1}
C {devices/lab_pin.sym} 1800 -570 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -600 0 0 {name=C6 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l14 lab=c1}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 -600 0 0 {name=C7 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -630 0 1 {name=l16 lab=c1}
C {devices/lab_pin.sym} 2440 -570 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -380 0 0 {name=C8 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -410 0 1 {name=l18 lab=c1}
C {devices/lab_pin.sym} 200 -350 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -380 0 0 {name=C9 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l20 lab=c1}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -380 0 0 {name=C10 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -410 0 1 {name=l22 lab=c1}
C {devices/lab_pin.sym} 840 -350 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -380 0 0 {name=C11 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l24 lab=c1}
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -380 0 0 {name=C12 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -410 0 1 {name=l26 lab=c1}
C {devices/lab_pin.sym} 1480 -350 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -380 0 0 {name=C13 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -410 0 1 {name=l28 lab=c1}
C {devices/lab_pin.sym} 1800 -350 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -380 0 0 {name=C14 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -410 0 1 {name=l30 lab=c1}
C {devices/lab_pin.sym} 2120 -350 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 -380 0 0 {name=C15 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -410 0 1 {name=l32 lab=c1}
C {devices/lab_pin.sym} 2440 -350 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -160 0 0 {name=C16 model=cap_mim_m3_1 W=26.65 L=26.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -190 0 1 {name=l34 lab=c1}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -160 0 0 {name=C17 model=cap_mim_m3_1 W=17.0 L=17.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l36 lab=vcn}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l37 lab=vss}
T {0.59 pF, with about 70 fF of ring, generator, pump, switch and wire it makes C2} 560 -230 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 -160 0 0 {name=C18 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 840 -190 0 1 {name=l38 lab=vcn}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l39 lab=vss}
T {wire, about 150 um of met2 to the ring and pump} 880 -230 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 -160 0 0 {name=C19 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1160 -190 0 1 {name=l40 lab=c1}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l41 lab=vss}
T {wire, about 60 um of met2 across the capacitor array} 1200 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -160 0 0 {name=MP1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -160 0 0 {name=l42 lab=preset}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l43 lab=presetn}
C {devices/lab_pin.sym} 1500 -190 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1500 -160 0 1 {name=l45 lab=vdd}
T {keeps the wide switch gates off the preset line} 1520 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -160 0 0 {name=l46 lab=preset}
C {devices/lab_pin.sym} 1820 -190 0 1 {name=l47 lab=presetn}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -160 0 0 {name=MP5 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -160 0 0 {name=l50 lab=presetn}
C {devices/lab_pin.sym} 2140 -130 0 1 {name=l51 lab=presetp}
C {devices/lab_pin.sym} 2140 -190 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2140 -160 0 1 {name=l53 lab=vdd}
T {n gates, about 0.3 pF} 2160 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -160 0 0 {name=MN5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -160 0 0 {name=l54 lab=presetn}
C {devices/lab_pin.sym} 2460 -190 0 1 {name=l55 lab=presetp}
C {devices/lab_pin.sym} 2460 -130 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 2460 -160 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=MP6 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 0 {name=l58 lab=presetp}
C {devices/lab_pin.sym} 220 90 0 1 {name=l59 lab=presetb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 220 60 0 1 {name=l61 lab=vdd}
T {p gates, about 0.4 pF} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MN6 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 60 0 0 {name=l62 lab=presetp}
C {devices/lab_pin.sym} 540 30 0 1 {name=l63 lab=presetb}
C {devices/lab_pin.sym} 540 90 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 540 60 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 60 0 0 {name=MP2 W=60 L=0.15 nf=12 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 60 0 0 {name=l66 lab=presetb}
C {devices/lab_pin.sym} 860 90 0 1 {name=l67 lab=head}
C {devices/lab_pin.sym} 860 30 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 860 60 0 1 {name=l69 lab=vdd}
T {head switch, hvt so its leakage stays out of the standby current} 880 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 60 0 0 {name=R2 W=4 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l70 lab=head}
C {devices/lab_pin.sym} 1160 90 0 1 {name=l71 lab=tap}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l72 lab=vss}
T {divider top, Thevenin resistance about 400 Ohm} 1200 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 60 0 0 {name=R3 W=4 L=8.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l73 lab=tap}
C {devices/lab_pin.sym} 1480 90 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l75 lab=vss}
T {divider bottom, 0.472 of vdd with the head switch} 1520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=MN3 W=160 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l76 lab=presetp}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l77 lab=tap}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l78 lab=c1}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l79 lab=vss}
T {C1 switch, wide for the small overdrive at ss and -40 C} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 60 0 0 {name=MP3 W=320 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 60 0 0 {name=l80 lab=presetb}
C {devices/lab_pin.sym} 2140 90 0 1 {name=l81 lab=tap}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l82 lab=c1}
C {devices/lab_pin.sym} 2140 60 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2440 60 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 60 0 0 {name=l84 lab=presetp}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l85 lab=tap}
C {devices/lab_pin.sym} 2460 90 0 1 {name=l86 lab=vcn}
C {devices/lab_pin.sym} 2460 60 0 1 {name=l87 lab=vss}
T {vcn switch, kept small because its junctions add to C2} 2480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=MP4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 280 0 0 {name=l88 lab=presetb}
C {devices/lab_pin.sym} 220 310 0 1 {name=l89 lab=tap}
C {devices/lab_pin.sym} 220 250 0 1 {name=l90 lab=vcn}
C {devices/lab_pin.sym} 220 280 0 1 {name=l91 lab=vdd}
