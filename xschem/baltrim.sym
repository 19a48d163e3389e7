v {xschem version=3.4.5 file_version=1.2
* baltrim: burst-mode transimpedance amplifier, the whole macro (spice/baltrim.sp). Pins in its port order:
* inputs left (in, vref, pd, g4..g0), output right, vdd top, vss bottom. pd high is asleep.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** baltrim: include spice/baltrim.sp and its blocks (bias.sp, tia_core.sp, stage1.sp, stage2.sp,
** replica.sp, feedback.sp), or the extracted macro"
}
V {}
S {}
E {}
P 4 5 -100 -120 100 -120 100 120 -100 120 -100 -120 {}
L 4 0 -160 0 -120 {}
L 4 0 120 0 160 {}
L 4 -140 -100 -100 -100 {}
L 4 -140 -80 -100 -80 {}
L 4 100 -100 140 -100 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 0 -100 0 {}
L 4 -140 20 -100 20 {}
L 4 -140 40 -100 40 {}
L 4 -140 60 -100 60 {}
L 4 -140 80 -100 80 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=in dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vref dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=out dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=pd dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=g4 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=g3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=g2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=g1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=g0 dir=in}
T {vdd} 4 -117 0 0 0.2 0.2 {}
T {vss} 4 105 0 0 0.2 0.2 {}
T {in} -95 -106 0 0 0.2 0.2 {}
T {vref} -95 -86 0 0 0.2 0.2 {}
T {out} 95 -106 0 1 0.2 0.2 {}
T {pd} -95 -46 0 0 0.2 0.2 {}
T {g4} -95 -6 0 0 0.2 0.2 {}
T {g3} -95 14 0 0 0.2 0.2 {}
T {g2} -95 34 0 0 0.2 0.2 {}
T {g1} -95 54 0 0 0.2 0.2 {}
T {g0} -95 74 0 0 0.2 0.2 {}
T {@symname} -30 -12 0 0 0.3 0.3 {}
T {@name} 100 -140 0 0 0.2 0.2 {}
