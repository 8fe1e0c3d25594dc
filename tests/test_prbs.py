import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from mertx.prbs import prbs7, prbs31  # noqa: E402


def bits(text):
    return np.array([int(c) for c in text.replace(" ", "")], dtype=np.uint8)


def register_rule(n, seed, length, tap):
    """The state update as an RTL register would do it, one bit at a time."""
    mask = (1 << length) - 1
    state = seed
    out = []
    for _ in range(n):
        new = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        out.append(new)
    return np.array(out, dtype=np.uint8)


def circular_runs(sequence):
    """(value, length) of every run in one circular period."""
    start = int(np.argmax(sequence != sequence[0]))
    rolled = np.roll(sequence, -start)
    runs = []
    length = 1
    for previous, current in zip(rolled[:-1], rolled[1:]):
        if current == previous:
            length += 1
        else:
            runs.append((int(previous), length))
            length = 1
    runs.append((int(rolled[-1]), length))
    return runs


# first bits

def test_prbs7_first_bits_by_hand():
    # b[n] = b[n-7] ^ b[n-6] with b[-7..-1] all ones
    assert np.array_equal(prbs7(20), bits("000000 1 00000 11 0000 1 0"))


def test_prbs7_seed_bit_order():
    # seed 0x01 is b[-1] = 1 and b[-7..-2] = 0
    assert np.array_equal(prbs7(20, seed=0x01), bits("00000 11 0000 1 0 1 000 111"))


def test_prbs31_first_bits_by_hand():
    # b[n] = b[n-31] ^ b[n-28], all ones before: 28 zeros, then b[n-31] alone for three bits
    assert np.array_equal(prbs31(40), bits("0" * 28 + "111" + "0" * 9))


def test_matches_register_rule():
    for seed in (0x7F, 0x01, 0x5A):
        assert np.array_equal(prbs7(1000, seed), register_rule(1000, seed, 7, 6))
    for seed in (0x7FFFFFFF, 0x1, 0x2468ACE):
        assert np.array_equal(prbs31(1000, seed), register_rule(1000, seed, 31, 28))


def test_dtype_and_length():
    assert prbs7(0).size == 0
    out = prbs31(33)
    assert out.dtype == np.uint8 and out.size == 33


# prbs7 period and runs

def test_prbs7_period_127():
    sequence = prbs7(3 * 127)
    period = sequence[:127]
    assert np.array_equal(sequence[127:254], period)
    assert np.array_equal(sequence[254:], period)
    for shift in range(1, 127):
        assert not np.array_equal(np.roll(period, shift), period)
    assert int(period.sum()) == 64


def test_prbs7_runs():
    runs = circular_runs(prbs7(127))
    ones = sorted(length for value, length in runs if value == 1)
    zeros = sorted(length for value, length in runs if value == 0)
    assert ones.count(7) == 1 and max(ones) == 7
    assert zeros.count(6) == 1 and max(zeros) == 6
    assert len(runs) == 64


def test_prbs7_every_seed_is_one_cycle():
    period = prbs7(127)
    doubled = np.concatenate((period, period))
    windows = {doubled[k:k + 127].tobytes() for k in range(127)}
    for seed in range(1, 128):
        assert prbs7(127, seed).tobytes() in windows


# prbs31 long run

def test_prbs31_prefix():
    n = 1 << 20
    sequence = prbs31(n).astype(np.int64)
    assert np.array_equal(sequence[31:], sequence[:-31] ^ sequence[3:-28])

    # every 31-bit state in the prefix is distinct and none is zero
    count = n - 30
    windows = np.zeros(count, dtype=np.int64)
    for k in range(31):
        windows = (windows << 1) | sequence[k:k + count]
    assert np.unique(windows).size == count
    assert np.all(windows != 0)
    assert abs(sequence.mean() - 0.5) < 0.01


# bad arguments

@pytest.mark.parametrize("generator", [prbs7, prbs31])
def test_zero_seed_raises(generator):
    with pytest.raises(ValueError):
        generator(10, seed=0)


def test_bad_arguments_raise():
    with pytest.raises(ValueError):
        prbs7(10, seed=0x80)
    with pytest.raises(ValueError):
        prbs31(10, seed=1 << 31)
    with pytest.raises(ValueError):
        prbs7(-1)
    with pytest.raises(ValueError):
        prbs7(2.5)
