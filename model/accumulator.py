# ----------------------------------------------------------------------------
# accumulator.py   First-order accumulator and DTC code, as the logic
# ----------------------------------------------------------------------------

from math import gcd

CODE_MAX   = 127
G_ONE      = 256        # G is held in 7.8 fixed point
PHASE_BITS = 16         # a / M as the logic holds it


def phase_word(residue, m):
    """The residue over M in 0.16 fixed point, rounded down."""
    return (residue << PHASE_BITS) // m


class Accumulator:
    """The div_clk side of the logic: one step a div_clk falling edge."""

    def __init__(self, n_int, k, m, g_word):
        if m < 1 or not 0 <= k < m or g_word < 0:
            raise ValueError(f"accumulator {n_int} + {k}/{m}, G {g_word} out of range")
        divisor = gcd(k, m)
        self.n_int = n_int
        self.k = k // divisor if k else 0
        self.m = m // divisor if k else 1
        self.g_word = g_word
        self.residue = 0

    def step(self):
        """Count N for the interval after next, and the code for the next edge."""
        residue = self.residue
        carry = residue + self.k >= self.m
        count = self.n_int + carry
        code = min(CODE_MAX, (self.g_word * phase_word(residue, self.m) + (1 << 23)) >> 24)
        self.residue = residue + self.k - (self.m if carry else 0)
        return count, code


def split(count):
    """P and S of a count, N = 3P + S."""
    return count // 3, count % 3


def gain_word(params, f_vco):
    """G that makes one VCO period of DTC delay, in 7.8 fixed point."""
    return round(1 / (f_vco * params.dtc_lsb()) * G_ONE)


# ----------------------------------------------------------------------------
# Model-only run
# ----------------------------------------------------------------------------

def drive(plant, accumulator, until, code_delay=0):
    """Run the plant with the accumulator acting on every div_clk falling edge.

    code_delay holds each code back by that many edges, which pairs the code
    with the wrong residue and is used to show the sawtooth it leaves.
    """
    codes = [plant.code] * code_delay
    while plant.time < until:
        event = plant.next_event()
        if event.kind == "div_fall":
            count, code = accumulator.step()
            plant.p, plant.s = split(count)
            codes.append(code)
            plant.code = codes.pop(0)
    return plant


def start_word(accumulator):
    """P, S and code that the logic presents before the first div edge."""
    count, code = accumulator.step()
    p, s = split(count)
    return {"p": p, "s": s, "code": code}
