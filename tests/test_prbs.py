import numpy as np
import pytest

from dilinkscan.prbs import prbs


@pytest.mark.parametrize("order", [7, 9, 11])
def test_period_and_balance(order):
    period = 2**order - 1
    bits = prbs(order, 2 * period)
    assert np.array_equal(bits[:period], bits[period:])
    assert all(not np.array_equal(np.roll(bits[:period], shift), bits[:period])
               for shift in range(1, period))
    assert int(bits[:period].sum()) == 2 ** (order - 1)


def test_prbs7_first_bits_from_all_ones():
    # b[k] = b[k-7] xor b[k-6] with b[-7..-1] = 1: six zeros, then b[6] = b[0] xor b[-1] = 1,
    # b[12] = b[6] xor b[5] = 1, b[13] = b[7] xor b[6] = 1, b[18] = b[12] xor b[11] = 1,
    # b[20] = b[14] xor b[13] = 1
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0]
    bits = prbs(7, len(expected), seed=0b1111111)
    assert bits.dtype == np.int8
    assert bits.tolist() == expected


def test_seed_shifts_the_sequence():
    reference = prbs(7, 254)
    other = prbs(7, 127, seed=0b1010011)
    assert not np.array_equal(other, reference[:127])
    assert any(np.array_equal(other, reference[shift:shift + 127]) for shift in range(127))


def test_zero_count():
    assert prbs(31, 0).size == 0


@pytest.mark.parametrize("order, count, seed", [(8, 10, 1), (7, -1, 1), (7, 10, 0), (7, 10, 128)])
def test_bad_arguments(order, count, seed):
    with pytest.raises(ValueError):
        prbs(order, count, seed)
