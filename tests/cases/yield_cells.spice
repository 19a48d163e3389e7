* Test input for tests/test_trim_yield.py: the macro's outline as the sign-off tool writes it (no devices)
* baltrim, extracted by Magic
.subckt baltrim vdd vss in vref out pd g4 g3 g2 g1 g0
.ends
