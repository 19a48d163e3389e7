"""The burst bench's stimulus: PRBS7 (x^7 + x^6 + 1) at 155.52 Mb/s, as an ngspice PWL current source.

`python3 -m baltrim.prbs` types out the source line that benches/burst.sp carries; tests check that the
deck holds exactly this line, so the pattern that the eye measurement assumes is the one simulated.
"""

BIT_S = 1 / 155.52e6      # one bit at 155.52 Mb/s
START_S = 200e-9          # the burst starts 200 ns after pd falls
EDGE_S = 2e-9             # the photodiode's edges
BITS = 32
HIGH_A = 20e-6            # photocurrent of a '1'


def prbs7(count, seed=0x7F):
    """The first `count` bits of the PRBS7 sequence x^7 + x^6 + 1 from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is a non-zero 7-bit number")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def pwl_points(bits=None):
    """(time, current) corners: each change of level ramps over EDGE_S from the start of its bit."""
    bits = prbs7(BITS) if bits is None else bits
    points, level = [(0.0, 0.0)], 0
    for k, bit in enumerate(bits):
        if bit != level:
            t = START_S + k * BIT_S
            points += [(t, level * HIGH_A), (t + EDGE_S, bit * HIGH_A)]
            level = bit
    return points


def source_line(name="ip", node="in"):
    body = " ".join(f"{t * 1e9:.4f}n {i * 1e6:g}u" for t, i in pwl_points())
    return f"{name} {node} 0 pwl({body})"


if __name__ == "__main__":
    print(source_line())
