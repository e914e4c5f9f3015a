v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -210 150 -210 {}
L 4 150 -210 150 210 {}
L 4 150 210 -150 210 {}
L 4 -150 210 -150 -210 {}
L 4 0 -230 0 -210 {}
L 4 0 210 0 230 {}
L 4 -170 -180 -150 -180 {}
L 4 -170 -160 -150 -160 {}
L 4 -170 -140 -150 -140 {}
L 4 -170 -120 -150 -120 {}
L 4 -170 -100 -150 -100 {}
L 4 -170 -80 -150 -80 {}
L 4 150 40 170 40 {}
L 4 -170 20 -150 20 {}
L 4 -170 40 -150 40 {}
L 4 -170 60 -150 60 {}
L 4 -170 80 -150 80 {}
L 4 150 -180 170 -180 {}
L 4 150 -160 170 -160 {}
L 4 150 -140 170 -140 {}
L 4 150 -120 170 -120 {}
L 4 150 -100 170 -100 {}
B 5 -2.5 -232.5 2.5 -227.5 {name=vdd dir=inout}
B 5 -2.5 227.5 2.5 232.5 {name=vss dir=inout}
B 5 -172.5 -182.5 -167.5 -177.5 {name=clk dir=in}
B 5 -172.5 -162.5 -167.5 -157.5 {name=rst_n dir=in}
B 5 -172.5 -142.5 -167.5 -137.5 {name=read_en dir=in}
B 5 -172.5 -122.5 -167.5 -117.5 {name=margin_en dir=in}
B 5 -172.5 -102.5 -167.5 -97.5 {name=tap_sel_1 dir=in}
B 5 -172.5 -82.5 -167.5 -77.5 {name=tap_sel_0 dir=in}
B 5 167.5 37.5 172.5 42.5 {name=fuse dir=inout}
B 5 -172.5 17.5 -167.5 22.5 {name=iread dir=in}
B 5 -172.5 37.5 -167.5 42.5 {name=iref dir=in}
B 5 -172.5 57.5 -167.5 62.5 {name=iclamp dir=in}
B 5 -172.5 77.5 -167.5 82.5 {name=ibias dir=in}
B 5 167.5 -182.5 172.5 -177.5 {name=busy dir=out}
B 5 167.5 -162.5 172.5 -157.5 {name=data dir=out}
B 5 167.5 -142.5 172.5 -137.5 {name=data_valid dir=out}
B 5 167.5 -122.5 172.5 -117.5 {name=pass dir=out}
B 5 167.5 -102.5 172.5 -97.5 {name=pass_valid dir=out}
T {vdd} 5 -205 0 0 0.2 0.2 {}
T {vss} 5 190 0 0 0.2 0.2 {}
T {clk} -145 -186 0 0 0.2 0.2 {}
T {rst_n} -145 -166 0 0 0.2 0.2 {}
T {read_en} -145 -146 0 0 0.2 0.2 {}
T {margin_en} -145 -126 0 0 0.2 0.2 {}
T {tap_sel_1} -145 -106 0 0 0.2 0.2 {}
T {tap_sel_0} -145 -86 0 0 0.2 0.2 {}
T {fuse} 145 34 0 1 0.2 0.2 {}
T {iread} -145 14 0 0 0.2 0.2 {}
T {iref} -145 34 0 0 0.2 0.2 {}
T {iclamp} -145 54 0 0 0.2 0.2 {}
T {ibias} -145 74 0 0 0.2 0.2 {}
T {busy} 145 -186 0 1 0.2 0.2 {}
T {data} 145 -166 0 1 0.2 0.2 {}
T {data_valid} 145 -146 0 1 0.2 0.2 {}
T {pass} 145 -126 0 1 0.2 0.2 {}
T {pass_valid} 145 -106 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -10 0 0 0.25 0.25 {}
