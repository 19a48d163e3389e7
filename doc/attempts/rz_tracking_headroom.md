# rz_tracking: the replica stack's headroom

Row: rz_tracking (Mz's channel resistance times gm6, 0.8 to 1.2 at every corner; design review R1, R18),
bench benches/rz.sp with ibn, hold and holdb from the bias block at the corner (design review R23). The
bias gives 10.06 uA at tt, 9.33 at ss_hot, 7.38 at ss_cold, 11.77 at ff_cold and 14.29 at ff_hot (the
bench's ibn_ua).

## The row with the bias's current

| build and run | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| before, ideal 10 uA into ibn (signoff run, extracted) | 1.181 | 3.058 | 15.1 | 0.955 | 0.811 |
| before, ibn from the bias (`signoff sim signoff/baltrim.toml rz --corner C`, extracted) | 1.182 | 2.838 | 8.838 | 0.964 | 0.840 |

The bench is a DC point and a 10 kHz AC run: the schematic and the extracted core give the same five
figures (`--schematic`, same run otherwise). The bias's lower current at ss_cold lowers both VSGs of the
stack and so halves the figure there; ff_hot rises to 0.84.

## The stack by the kit's curves

vdd >= VSG6 + VSG(Mzr) + VDS(Mb). One PMOS diode, L = 0.13 um (M6's 12 um finger; Mzr's 2 um finger
agrees within 3 mV), and the sink Mb (two units of the vbn diode, 2 um x 1 um each) at the bias's current
at the corner with its drain swept: the VDS at which it keeps 90 % of its current. Run: the devices of a
scratch copy of benches/char.sp, each corner's MOS model at its temperature (op and a DC sweep). Volts.

| corner | vdd | VSG6 at 4.17 uA/um | vdd - n1 in the core | VSG(Mzr) at 10 uA/um, well on source | well on gate | VSG(Mzr) at 0.1 uA/um, well on source | well on gate | VDS(Mb) at 90 % | left as built (well on source) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 0.504 | 0.507 | 0.573 | 0.487 | 0.331 | 0.280 | 0.150 | -0.027 |
| ss_hot | 1.08 | 0.539 | 0.544 | 0.614 | 0.520 | 0.349 | 0.294 | 0.164 | -0.237 |
| ss_cold | 1.08 | 0.586 | 0.580 | 0.653 | 0.561 | 0.433 | 0.370 | 0.144 | -0.303 |
| ff_cold | 1.32 | 0.456 | 0.462 | 0.522 | 0.442 | 0.288 | 0.243 | 0.147 | +0.195 |
| ff_hot | 1.32 | 0.402 | 0.423 | 0.475 | 0.397 | 0.198 | 0.165 | 0.177 | +0.266 |

"vdd - n1 in the core" is the rz bench's operating point with the bias's current. Mb keeps 80 % of its
current at 0.10 V (ss_cold) to 0.14 V (ff_hot); at tt the stack already runs Mb at 0.14 V, 89 % of its
current. The hand estimate holds: at ss, 0 C n1 sits at 0.49 to 0.50 V, and with 0.12 V for the sink Mzr
may have 0.37 V, which an sg13_lv PMOS with its well on its source does not reach even at 0.1 uA/um
(0.433 V). With its well on its gate (forward body bias of at most its VSG) it reaches 0.370 V there, and
0.561 V at 10 uA/um, 0.09 V below the well on its source. The junction that this forward-biases carries
3 pA at 0 C and 3.5 to 3.9 nA at 85 C for a 2 um finger at 0.45 V.

M6 at a quarter of its density (1 uA/um) needs 0.513 V at ss, 0 C, 0.07 V less than at 4.17 uA/um, with
four times the gate on n1; with its well on its gate, 0.505 V at its own density.

## Why the replica's densities alone do not close it

In weak inversion Mz at VDS = 0 conducts g = Wz J / UT, J being the current density it would carry
saturated at its VSG. For Rz = 1/gm6 at ss_cold (gm6 8.15 mS, UT 23.5 mV) Wz J must be about 190 uA: at
the 0.1 uA/um that the stack leaves Mzr, Mz would be about 1.9 mm wide. Lowering Mzr's density only trades
the headroom for Mz's width, and a wider Mz rescales every corner alike (attempt b).

Raising n1 is the lever, and M6's own forward body bias is the cheapest way to raise it: about 0.08 V at
M6's size, where a quarter of the density gives 0.07 V at four times the gate. Scratch runs of the rz
bench on the schematic, each at the five corners:
- M6 and M6r at half density (26 and 2 fingers), Mz and Mzr wells on vrz, Mz 108 um: 1.09, 1.44, 2.34,
  0.93, 0.80 (tt, ss_hot, ss_cold, ff_cold, ff_hot), and the core's phase margin at ff_hot 56.2 deg on
  the schematic against 57.7 deg, while the extracted core stands 1.9 deg below its schematic there.
- All four wells on their own gates (attempt e): 1.04 to 1.67; the replica then copies n1 faithfully in
  level but not in M6's VDS (M6r's diode has VDS = VSG6, M6 has vdd - out), which at L = 0.13 um puts n1r
  9 mV above n1 at ss_cold and 13 mV below it at ff_hot: a factor of about 1.9 in Rz.
- M6's well on n1 and M6r's left on vdd (attempt f): n1 sits above n1r by M6's body-bias step, 0.067 V at
  ff_hot to 0.082 V at ss_cold, which lifts Mz's VSG without taking the replica's headroom, most at the
  slow corners where Mz needs it most. With Mzr at 1 uA/um it meets the row at the five corners and at the
  six crossings of benches/crossings.toml.
