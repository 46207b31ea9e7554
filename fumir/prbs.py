"""PRBS5 pattern source of the receiver benches."""

PREAMBLE = (1, 0, 1, 0)
PATTERN_LENGTH = 31


def prbs5(count=PATTERN_LENGTH, seed=0b11111):
    """Bits of x^5 + x^3 + 1, a[n+5] = a[n+3] xor a[n], first five bits from the seed (MSB first)."""
    if not 0 < seed < 32:
        raise ValueError("a PRBS5 seed is five bits and not all zero")
    bits = [(seed >> (4 - i)) & 1 for i in range(5)]
    while len(bits) < count:
        n = len(bits) - 5
        bits.append(bits[n + 3] ^ bits[n])
    return bits[:count]


def frame(seed=0b11111):
    """Preamble followed by the scored pattern."""
    return list(PREAMBLE) + prbs5(PATTERN_LENGTH, seed)
