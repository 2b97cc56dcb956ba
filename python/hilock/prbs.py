"""PRBS7 generator."""

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return count bits of x^7 + x^6 + 1 from a nonzero 7-bit seed.

    Each bit is the XOR of the bits sent 7 and 6 places before it, and the seed
    holds the last 7 bits before the first one returned (bit 6 is the oldest).
    """
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise TypeError(f"seed must be an int, got {seed!r}")
    if not 0 < seed < 128:
        raise ValueError(f"seed must be a nonzero 7-bit value, got {seed}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"count must be a non-negative int, got {count!r}")

    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
