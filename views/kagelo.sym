v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
verilog_primitive=true
}
V {}
S {}
E {}
L 4 -130 -140 130 -140 {}
L 4 -130 120 130 120 {}
L 4 -130 -140 -130 120 {}
L 4 130 -140 130 120 {}
T {@symname} -30 -166 0 0 0.3 0.3 {}
T {@name} -30 126 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=vdd dir=inout}
L 4 -150 -120 -130 -120 {}
T {vdd} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=vss dir=inout}
L 4 -150 -100 -130 -100 {}
T {vss} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=ref_clk dir=in}
L 4 -150 -60 -130 -60 {}
T {ref_clk} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=rst_n dir=in}
L 4 -150 -40 -130 -40 {}
T {rst_n} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=standby dir=in}
L 4 -150 -20 -130 -20 {}
T {standby} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=reg_we dir=in}
L 4 -150 20 -130 20 {}
T {reg_we} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=reg_addr[1:0] dir=in}
L 4 -150 40 -130 40 {}
T {reg_addr[1:0]} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=reg_wdata[7:0] dir=in}
L 4 -150 60 -130 60 {}
T {reg_wdata[7:0]} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=clk_out dir=out}
L 4 130 -60 150 -60 {}
T {clk_out} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=strobe dir=out}
L 4 130 -40 150 -40 {}
T {strobe} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=lock dir=out}
L 4 130 -20 150 -20 {}
T {lock} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=clk_good dir=out}
L 4 130 0 150 0 {}
T {clk_good} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=reg_rdata[7:0] dir=out}
L 4 130 60 150 60 {}
T {reg_rdata[7:0]} 125 56 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=vcn dir=out}
L 4 130 100 150 100 {}
T {vcn} 125 96 0 1 0.2 0.2 {}
