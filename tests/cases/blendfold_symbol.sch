v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {blendfold.sym} 0 0 0 0 {name=X1}
N 0 -180 0 -240 {lab=vdd}
C {iopin.sym} 0 -240 1 0 {name=p1 lab=vdd}
N 0 60 0 120 {lab=vss}
C {iopin.sym} 0 120 3 0 {name=p2 lab=vss}
N -140 -120 -220 -120 {lab=inp}
C {ipin.sym} -220 -120 0 0 {name=p3 lab=inp}
N -140 -100 -220 -100 {lab=inn}
C {ipin.sym} -220 -100 0 0 {name=p4 lab=inn}
N -140 -60 -220 -60 {lab=reft}
C {ipin.sym} -220 -60 0 0 {name=p5 lab=reft}
N -140 -40 -220 -40 {lab=refb}
C {ipin.sym} -220 -40 0 0 {name=p6 lab=refb}
N -140 0 -220 0 {lab=clk}
C {ipin.sym} -220 0 0 0 {name=p7 lab=clk}
N -140 20 -220 20 {lab=en}
C {ipin.sym} -220 20 0 0 {name=p8 lab=en}
N 140 -20 220 -20 {lab=code0}
C {opin.sym} 220 -20 0 0 {name=p9 lab=code0}
N 140 -40 220 -40 {lab=code1}
C {opin.sym} 220 -40 0 0 {name=p10 lab=code1}
N 140 -60 220 -60 {lab=code2}
C {opin.sym} 220 -60 0 0 {name=p11 lab=code2}
N 140 -80 220 -80 {lab=code3}
C {opin.sym} 220 -80 0 0 {name=p12 lab=code3}
N 140 -100 220 -100 {lab=code4}
C {opin.sym} 220 -100 0 0 {name=p13 lab=code4}
N 140 -120 220 -120 {lab=code5}
C {opin.sym} 220 -120 0 0 {name=p14 lab=code5}
N 140 20 220 20 {lab=ready}
C {opin.sym} 220 20 0 0 {name=p15 lab=ready}
