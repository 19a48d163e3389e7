# rz_tracking, attempt (c): an NMOS nulling device

Row: rz_tracking.

Idea: an NMOS Mz between n1 and x, its gate above n1 by the VGS of an NMOS replica diode, so the stack
would hang from n1's level upwards instead of downwards from it.

Run: benches/rz_nmos.sp (ss, 0 C, 1.08 V; one 2 um x 0.13 um finger, source at n1's 0.49 V, body on vss,
since the core has no isolated p-well): VGS 0.606 V at 10 uA and 0.651 V at 20 uA, so vrz would sit at
1.10 to 1.14 V, above the 1.08 V supply, before the current source that feeds the diode takes its own
headroom. Ruled out before it was drawn.

Conclusion with (a) and (b): at 1.08 V on the slow process neither device type leaves room for a replica
that tracks 1/gm6; the row stays pending with the best figures of (a).

## What the three attempts left untouched

All three kept the two current densities that set the replica's stack: M6 (and M6r) at 4.2 uA/um and Mzr
at 10 uA/um. At ss, 0 C an sg13_lv PMOS of L = 0.13 um needs a VSG of about 0.60 V at 5 uA/um but only
about 0.43 V at 0.1 uA/um (design review R18), so a replica whose Mzr runs far into weak inversion, or an
M6 at a lower density, moves the stack's budget by more than the 0.17 V it is short of at 1.08 V. The
analysis therefore does not show the row out of reach: it stays pending as an unmet row (not an
out-of-reach one), and the replica is reworked once the whole specification is built.
