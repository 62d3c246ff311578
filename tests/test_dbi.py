import numpy as np
import pytest

from dilinkscan import dbi


def every_byte():
    return np.array([[(byte >> line) & 1 for line in range(8)] for byte in range(256)], dtype=np.int8)


def test_never_more_than_four_zeros_and_decoder_restores():
    data = every_byte()
    lines = dbi.encode(data)
    assert lines.shape == (256, 9)
    assert (9 - lines.sum(axis=1)).max() == 4
    assert np.array_equal(dbi.decode(lines), data)


def test_dbi_low_marks_inversion():
    four_zeros = np.array([[1, 1, 1, 1, 0, 0, 0, 0]])
    five_zeros = np.array([[1, 1, 1, 0, 0, 0, 0, 0]])
    assert np.array_equal(dbi.encode(four_zeros)[0], [1, 1, 1, 1, 0, 0, 0, 0, 1])
    assert np.array_equal(dbi.encode(five_zeros)[0], [0, 0, 0, 1, 1, 1, 1, 1, 0])
    assert np.array_equal(dbi.encode(np.zeros((1, 8)))[0], [1] * 8 + [0])


def test_random_data_round_trip():
    data = np.random.default_rng(3).integers(0, 2, (5000, 8))
    lines = dbi.encode(data)
    assert (9 - lines.sum(axis=1)).max() <= 4
    assert np.array_equal(dbi.decode(lines), data)


def test_idle_holds_dbi_high():
    data = every_byte()
    lines = dbi.idle(data)
    assert np.array_equal(lines[:, :8], data)
    assert np.all(lines[:, 8] == 1)


@pytest.mark.parametrize("data", [np.zeros((4, 7)), np.full((4, 8), 2), np.zeros(8), np.array([[0.5] * 8])])
def test_garbled_data_fails(data):
    with pytest.raises(ValueError):
        dbi.encode(data)


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        dbi.decode(np.ones((3, 8)))
