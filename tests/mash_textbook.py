# Textbook MASH 1-1-1 for the tests
#
# The error-feedback form of a MASH 1-1-1 as the textbooks draw it: three
# first-order accumulators in cascade, each adding the residue of the
# stage before in the same cycle, and the carries combined as
# y[n] = c1[n] + c2[n] - c2[n-1] + c3[n] - 2 c3[n-1] + c3[n-2], so that
# the third stage's residue reaches y shaped by (1 - z^-1)^3. The tests
# hold the RTL to it and use it as an input to the loop's arithmetic; the
# model bench never uses it.

import numpy as np


def mash111(count, fraction, bits=16):
    """Ratio offsets (-3 to +4) of a textbook MASH 1-1-1 for a constant fraction word, from reset."""
    size = 1 << bits
    if not 0 <= fraction < size:
        raise ValueError(f"fraction word {fraction} is outside 0 to {size - 1}")
    first = second = third = 0
    carry2_last = carry3_last = carry3_before = 0
    out = np.empty(count, dtype=int)
    for index in range(count):
        first += fraction
        carry1, first = first >> bits, first & (size - 1)
        second += first
        carry2, second = second >> bits, second & (size - 1)
        third += second
        carry3, third = third >> bits, third & (size - 1)
        out[index] = carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before
        carry2_last, carry3_before, carry3_last = carry2, carry3_last, carry3
    return out
