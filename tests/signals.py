import numpy as np


def prbs7(count, state=0x7F, dtype=int):
    """x^7 + x^6 + 1 from state, written out here so that the tests do not lean on the code under test."""
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=dtype)
