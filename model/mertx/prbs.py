"""PRBS7 and PRBS31 bit sources, in the order the bits are sent."""

import numpy as np

# Fibonacci register of L bits with taps (L, T): x^7 + x^6 + 1 is (7, 6), x^31 + x^28 + 1 is (31, 28).
# State bit k holds the bit sent k + 1 steps ago (bit 0 is the newest). Each step sends
# new = s[L-1] ^ s[T-1], then s = ((s << 1) | new) & (2^L - 1). The seed is the state before the first bit.
PRBS7 = (7, 6)
PRBS31 = (31, 28)


def _lfsr(n, seed, taps):
    length, tap = taps
    mask = (1 << length) - 1
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a whole number >= 0, not {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, not {seed!r}")
    if not 0 < seed <= mask:
        raise ValueError(f"seed must be in 1..{mask:#x} (an all-zero register never leaves zero), not {seed:#x}")

    # history then output: buf[length + i] is bit i sent, buf[length - 1 - k] is state bit k
    buf = np.zeros(length + int(n), dtype=np.uint8)
    for k in range(length):
        buf[length - 1 - k] = (int(seed) >> k) & 1

    # b[i] = b[i - L] ^ b[i - T] only reaches back T bits, so T bits are made per step
    end = length + int(n)
    for start in range(length, end, tap):
        stop = min(start + tap, end)
        count = stop - start
        buf[start:stop] = buf[start - length:start - length + count] ^ buf[start - tap:start - tap + count]
    return buf[length:].copy()


def prbs7(n, seed=0x7F):
    """n bits of x^7 + x^6 + 1 as uint8, first bit sent first."""
    return _lfsr(n, seed, PRBS7)


def prbs31(n, seed=0x7FFFFFFF):
    """n bits of x^31 + x^28 + 1 as uint8, first bit sent first."""
    return _lfsr(n, seed, PRBS31)
