* Test input for tests/test_trim_yield.py: the two cells' outlines as the sign-off tool writes them (no devices)
* tia_core, extracted by Magic
.subckt tia_core vdd vss in vref out fb ibn hold holdb g4 g3 g2 g1 g0
.ends
* bias
.subckt bias vdd vss pd ibn hold holdb
.ends
