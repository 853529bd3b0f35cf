v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
spice_primitive=true
format="@name @@vdd @@vss @@inp @@inn @@reft @@refb @@clk @@en @@code0 @@code1 @@code2 @@code3 @@code4 @@code5 @@ready blendfold"
template="name=X1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 -120 40 120 40 {}
L 4 -120 -160 -120 40 {}
L 4 120 -160 120 40 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 120 -120 140 -120 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 0 -180 0 -160 {}
L 4 0 40 0 60 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=inp dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=inn dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=reft dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=refb dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=clk dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=en dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=code0 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=code1 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=code2 dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=code3 dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=code4 dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=code5 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=ready dir=out}
T {@symname} 0 -76 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -180 0 0 0.2 0.2 {}
T {inp} -115 -124 0 0 0.2 0.2 {}
T {inn} -115 -104 0 0 0.2 0.2 {}
T {reft} -115 -64 0 0 0.2 0.2 {}
T {refb} -115 -44 0 0 0.2 0.2 {}
T {clk} -115 -4 0 0 0.2 0.2 {}
T {en} -115 16 0 0 0.2 0.2 {}
T {code5} 115 -124 0 1 0.2 0.2 {}
T {code4} 115 -104 0 1 0.2 0.2 {}
T {code3} 115 -84 0 1 0.2 0.2 {}
T {code2} 115 -64 0 1 0.2 0.2 {}
T {code1} 115 -44 0 1 0.2 0.2 {}
T {code0} 115 -24 0 1 0.2 0.2 {}
T {ready} 115 16 0 1 0.2 0.2 {}
T {vdd} 0 -155 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 23 0 0 0.2 0.2 {hcenter=true}
