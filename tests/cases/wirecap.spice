* a small extracted netlist: two coupling capacitors and one to the substrate on ibn
.subckt baltrim vdd vss in ibn
X0 ibn ibn vss vss sg13_lv_nmos w=2u l=1u
C0 ibn vss 1.5e-15
C1 ibn in 250a
C2 in vss 0.02p
.ends baltrim
