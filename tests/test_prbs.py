import numpy as np
import pytest

from dilinkscan.prbs import byte_bits, is_prbs7, prbs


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


def test_words_leave_bit_0_first():
    assert byte_bits([0x01, 0x80, 0x0F]).tolist() == [1, 0, 0, 0, 0, 0, 0, 0,
                                                     0, 0, 0, 0, 0, 0, 0, 1,
                                                     1, 1, 1, 1, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        byte_bits([12, 256])
    with pytest.raises(ValueError):
        byte_bits([])


def test_prbs7_is_told_from_a_byte_swapped_stream():
    bits = prbs(7, 256, seed=0x35)
    assert is_prbs7(bits)
    words = np.packbits(bits.reshape(-1, 8)[:, ::-1], axis=1).ravel()
    assert is_prbs7(byte_bits(words))
    swapped = words.reshape(-1, 2)[:, ::-1].ravel()
    assert not is_prbs7(byte_bits(swapped))
    assert not is_prbs7(np.zeros(64, dtype=np.int8))
