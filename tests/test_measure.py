import numpy as np
import pytest

from dilinkscan.measure import (compare_bits, crossings, decision_margin, energy_per_bit,
                                eye_height_after_dfe, find_offset, interleave, logic_levels,
                                sample)
from dilinkscan.prbs import prbs

NS = 1e-9


# crossings

def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25 * NS, 2.25 * NS], rel=1e-12, abs=0)
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75 * NS, 3.75 * NS], rel=1e-12, abs=0)
    assert crossings(t, v, 2.0, "rise").size == 0


@pytest.mark.parametrize("t, v, direction", [
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
])
def test_crossings_bad_input(t, v, direction):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, direction)


# sampling and levels

def test_sample_interpolates():
    t = [0.0, 1 * NS, 3 * NS]
    v = [0.0, 0.7, 0.1]
    assert sample(t, v, [0.5 * NS, 2 * NS, 3 * NS]) == pytest.approx([0.35, 0.4, 0.1], rel=1e-12, abs=0)


@pytest.mark.parametrize("time", [-1e-15, 3 * NS + 1e-15, np.nan])
def test_sample_outside_fails(time):
    with pytest.raises(ValueError):
        sample([0.0, 1 * NS, 3 * NS], [0.0, 0.7, 0.1], [1 * NS, time])


def test_logic_levels():
    t = np.arange(5) * NS
    v = [0.70, 0.00, 0.43, 0.27, 0.70]
    assert logic_levels(t, v, t[:4], 0.35, swing=0.7).tolist() == [1, 0, 1, 0]


@pytest.mark.parametrize("level", [0.41, 0.35, 0.29])
def test_logic_levels_undecided_fails(level):
    t = np.arange(3) * NS
    with pytest.raises(ValueError, match="undecided"):
        logic_levels(t, [0.7, level, 0.0], t, 0.35, swing=0.7)


# bit streams

def test_interleave():
    assert interleave([1, 2, 3], [4, 5]).tolist() == [1, 4, 2, 5, 3]
    assert interleave([1, 2], [4, 5]).tolist() == [1, 4, 2, 5]


@pytest.mark.parametrize("even, odd", [([1], [4, 5]), ([1, 2, 3], [4])])
def test_interleave_bad_lengths(even, odd):
    with pytest.raises(ValueError):
        interleave(even, odd)


def test_one_injected_error_counts_one():
    sent = prbs(7, 200)
    received = sent[20:147].copy()
    received[50] ^= 1
    assert compare_bits(sent, received, 20) == (1, 127)
    assert find_offset(sent, received, range(60)) == 20


def test_swapped_even_and_odd_make_many_errors():
    sent = prbs(7, 200)
    received = sent[20:146]
    swapped = interleave(received[1::2], received[0::2])
    errors, compared = compare_bits(sent, swapped, 20)
    assert compared == 126
    assert errors > 0.4 * compared
    with pytest.raises(ValueError):
        find_offset(sent, swapped, range(60))


@pytest.mark.parametrize("received, offset", [([], 0), ([0, 1], 199), ([0, 1], -1), ([0, 2], 0)])
def test_compare_bits_bad_input(received, offset):
    with pytest.raises(ValueError):
        compare_bits(prbs(7, 200), received, offset)


def test_find_offset_fails_on_garbled_input():
    sent = prbs(7, 200)
    with pytest.raises(ValueError, match="no lock"):
        find_offset(sent, prbs(9, 127), range(60))
    with pytest.raises(ValueError, match="tie"):
        find_offset(sent, [0, 0, 0], range(60))
    with pytest.raises(ValueError):
        find_offset(sent, [], range(60))
    with pytest.raises(ValueError):
        find_offset(sent, sent[20:147], [])


def test_find_offset_fails_one_period_apart():
    sent = prbs(7, 300)
    with pytest.raises(ValueError, match=r"offsets \[20, 147\] tie at 0"):
        find_offset(sent, sent[20:147], [20, 147])


# eye height after DFE

def eye_case(ones_after_0, zeros_after_0, ones_after_1, zeros_after_1):
    values = ones_after_0 + zeros_after_0 + ones_after_1 + zeros_after_1
    bits = ([1] * len(ones_after_0) + [0] * len(zeros_after_0)
            + [1] * len(ones_after_1) + [0] * len(zeros_after_1))
    previous = [0] * (len(ones_after_0) + len(zeros_after_0)) + [1] * (
        len(ones_after_1) + len(zeros_after_1))
    return values, bits, previous


def test_eye_height_previous_0_worse():
    # ignoring the previous bit would give 0.25 - 0.15 = 0.10
    values, bits, previous = eye_case([0.30, 0.25], [0.05, 0.10], [0.40, 0.35], [0.12, 0.15])
    assert eye_height_after_dfe(values, bits, previous) == pytest.approx(0.15, abs=1e-12)
    assert eye_height_after_dfe(values[::-1], bits[::-1], previous[::-1]) == pytest.approx(
        0.15, abs=1e-12)


def test_eye_height_previous_1_worse():
    values, bits, previous = eye_case([0.30, 0.25], [0.05, 0.10], [0.40, 0.28], [0.12, 0.16])
    assert eye_height_after_dfe(values, bits, previous) == pytest.approx(0.12, abs=1e-12)


def test_closed_eye_is_negative():
    values, bits, previous = eye_case([0.30, 0.10], [0.05, 0.20], [0.40], [0.12])
    assert eye_height_after_dfe(values, bits, previous) == pytest.approx(-0.10, abs=1e-12)


@pytest.mark.parametrize("values, bits, previous", [
    ([0.3, 0.0, 0.3], [1, 0, 1], [0, 0, 1]),
    ([0.3, 0.0, 0.3, 0.0], [1, 0, 1, 0], [0, 0, 1]),
    ([0.3, 0.0, 0.3, 0.0], [1, 0, 1, 0], [0, 0, 1, 2]),
])
def test_eye_height_bad_input(values, bits, previous):
    with pytest.raises(ValueError):
        eye_height_after_dfe(values, bits, previous)


# decision margin

def test_decision_margin_offset_sign():
    # a swapped offset sign would give min(0.07, 0.04)
    margin = decision_margin([0.50, 0.39], 0.45, 0.02, [1, 0])
    assert margin == pytest.approx(0.03, abs=1e-12)
    assert decision_margin([0.39, 0.50], 0.45, 0.02, [0, 1]) == pytest.approx(0.03, abs=1e-12)


def test_decision_margin_worst_bit_0():
    values = [0.52, 0.43, 0.55]
    references = [0.45, 0.46, 0.47]
    offsets = [-0.01, 0.01, 0.0]
    bits = [1, 0, 1]
    assert decision_margin(values, references, offsets, bits) == pytest.approx(0.04, abs=1e-12)
    assert decision_margin(values[::-1], references[::-1], offsets[::-1], bits[::-1]) == \
        pytest.approx(0.04, abs=1e-12)


def test_decision_margin_wrong_side_is_negative():
    assert decision_margin([0.40, 0.50], 0.45, 0.0, [1, 0]) == pytest.approx(-0.05, abs=1e-12)


@pytest.mark.parametrize("values, references, bits", [
    ([], 0.45, []),
    ([0.5, 0.4], 0.45, [1]),
    ([0.5, 0.4], [0.45, 0.45, 0.45], [1, 0]),
])
def test_decision_margin_bad_input(values, references, bits):
    with pytest.raises(ValueError):
        decision_margin(values, references, 0.0, bits)


# energy

def test_energy_constant_current():
    t = np.array([0.0, 0.3, 1.0, 2.0]) * NS
    current = np.full(t.size, -1e-3)
    energy = energy_per_bit(t, [(0.7, current)], 0.0, 1 * NS, 16)
    assert energy == pytest.approx(43.75e-15, rel=1e-12, abs=0)


def test_energy_window_between_samples():
    # 0.7 V times a current ramping to 1 mA at 2 ns, from 0.5 to 1.5 ns
    t = np.array([0.0, 1.0, 2.0]) * NS
    current = -1e-3 * t / (2 * NS)
    energy = energy_per_bit(t, [(np.full(t.size, 0.7), current)], 0.5 * NS, 1.5 * NS, 1)
    assert energy == pytest.approx(0.35e-12, rel=1e-12, abs=0)


def test_energy_sums_supplies_and_counts_absorbed_power():
    t = np.array([0.0, 1.0]) * NS
    delivered = energy_per_bit(t, [(0.7, [-1e-3, -1e-3]), (0.7, [-2e-3, -2e-3])], 0.0, 1 * NS, 1)
    assert delivered == pytest.approx(2.1e-12, rel=1e-12, abs=0)
    absorbed = energy_per_bit(t, [(0.7, [-1e-3, -1e-3]), (0.7, [0.5e-3, 0.5e-3])], 0.0, 1 * NS, 1)
    assert absorbed == pytest.approx(0.35e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("t0, t1, bits, current", [
    (-0.1 * NS, 1 * NS, 16, [-1e-3] * 3),
    (0.0, 2.1 * NS, 16, [-1e-3] * 3),
    (1 * NS, 1 * NS, 16, [-1e-3] * 3),
    (0.0, 1 * NS, 0, [-1e-3] * 3),
    (0.0, 1 * NS, 16, [-1e-3] * 2),
    (0.0, 1 * NS, 16, [-1e-3, np.nan, -1e-3]),
])
def test_energy_bad_input(t0, t1, bits, current):
    t = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(ValueError):
        energy_per_bit(t, [(0.7, current)], t0, t1, bits)


def test_energy_without_supplies_fails():
    with pytest.raises(ValueError):
        energy_per_bit([0.0, 1 * NS], [], 0.0, 1 * NS, 16)
