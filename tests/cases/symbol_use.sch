v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -160 0 -200 {lab=vdd}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
N 0 160 0 200 {lab=vss}
C {iopin.sym} 0 200 0 0 {name=p2 lab=vss}
N -140 -100 -180 -100 {lab=in}
C {ipin.sym} -180 -100 0 1 {name=p3 lab=in}
N -140 -80 -180 -80 {lab=vref}
C {ipin.sym} -180 -80 0 1 {name=p4 lab=vref}
N 140 -100 180 -100 {lab=out}
C {opin.sym} 180 -100 0 0 {name=p5 lab=out}
N -140 -40 -180 -40 {lab=pd}
C {ipin.sym} -180 -40 0 1 {name=p6 lab=pd}
N -140 0 -180 0 {lab=g4}
C {ipin.sym} -180 0 0 1 {name=p7 lab=g4}
N -140 20 -180 20 {lab=g3}
C {ipin.sym} -180 20 0 1 {name=p8 lab=g3}
N -140 40 -180 40 {lab=g2}
C {ipin.sym} -180 40 0 1 {name=p9 lab=g2}
N -140 60 -180 60 {lab=g1}
C {ipin.sym} -180 60 0 1 {name=p10 lab=g1}
N -140 80 -180 80 {lab=g0}
C {ipin.sym} -180 80 0 1 {name=p11 lab=g0}
C {baltrim.sym} 0 0 0 0 {name=x1}
