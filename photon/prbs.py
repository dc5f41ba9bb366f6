"""PRBS generator."""

TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count=None):
    """Return bits of the PRBS of the given order (x^n + x^(n-1) + 1), seeded with ones."""
    first, second = TAPS[order]
    length = (1 << order) - 1
    count = length if count is None else count
    state = (1 << order) - 1
    bits = []
    for _ in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        bits.append(new)
        state = ((state << 1) | new) & ((1 << order) - 1)
    return bits
