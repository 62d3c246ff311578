import numpy as np
import pytest

from dilinkscan import pam3measure, ternary


def test_heights_of_a_known_eye():
    symbols = np.array([0, 1, 2, 0, 1, 2, 2, 1, 0, 1, 0, 2])
    phases = np.arange(12) % 2
    values = np.choose(symbols, [0.28, 0.49, 0.70]).astype(float)
    # one HIGH at phase 1 sagging to 0.60, one LOW at phase 0 lifted to 0.33
    values[5] = 0.60
    values[0] = 0.33
    heights = pam3measure.eye_heights(values, symbols, phases)
    assert heights["upper", 1] == pytest.approx(0.60 - 0.49)
    assert heights["upper", 0] == pytest.approx(0.70 - 0.49)
    assert heights["lower", 0] == pytest.approx(0.49 - 0.33)
    assert heights["lower", 1] == pytest.approx(0.49 - 0.28)
    height, worst = pam3measure.eye_height(values, symbols, phases)
    assert worst == ("upper", 1) and height == pytest.approx(0.11)


def test_worse_eye_in_both_orders():
    symbols = np.array([0, 1, 2, 0, 1, 2, 0, 1, 2, 0, 1, 2])
    phases = np.arange(12) % 2
    base = np.choose(symbols, [0.2, 0.5, 0.8]).astype(float)
    upper_bad = base.copy()
    upper_bad[symbols == 2] = 0.6
    lower_bad = base.copy()
    lower_bad[symbols == 0] = 0.4
    assert pam3measure.eye_height(upper_bad, symbols, phases) == (pytest.approx(0.1), ("upper", 0))
    assert pam3measure.eye_height(lower_bad, symbols, phases) == (pytest.approx(0.1), ("lower", 0))


def test_closed_eye_is_negative():
    symbols = np.array([1, 2, 1, 2, 0, 0])
    phases = np.array([0, 0, 1, 1, 0, 1])
    values = np.array([0.5, 0.45, 0.5, 0.8, 0.2, 0.2])
    assert pam3measure.eye_heights(values, symbols, phases)["upper", 0] == pytest.approx(-0.05)


def test_garbled_inputs_fail():
    symbols = np.array([0, 1, 2, 0])
    phases = np.array([0, 1, 0, 1])
    with pytest.raises(ValueError):
        pam3measure.eye_heights(np.array([0.1, 0.2, 0.3]), symbols, phases)
    with pytest.raises(ValueError):
        pam3measure.eye_heights(np.array([0.1, np.nan, 0.3, 0.4]), symbols, phases)
    with pytest.raises(ValueError):
        pam3measure.eye_heights(np.array([0.1, 0.2, 0.3, 0.4]), np.array([0, 1, 3, 0]), phases)
    with pytest.raises(ValueError):
        # no HIGH at phase 1
        pam3measure.eye_heights(np.array([0.1, 0.2, 0.3, 0.4]), symbols, phases)


def test_decision_margin_signs_and_slicers():
    symbols = np.array([2, 1, 0, 2, 1, 0])
    phases = np.array([0, 0, 0, 1, 1, 1])
    values = np.array([0.70, 0.49, 0.28, 0.70, 0.49, 0.28])
    references = np.array([[0.60] * 6, [0.38] * 6, [0.60] * 6, [0.38] * 6])
    offsets = np.zeros(4)
    # upper slicers 0.10 below HIGH and 0.11 above MID, lower ones 0.11 below MID and 0.10 above LOW
    assert pam3measure.decision_margin(values, references, offsets, symbols, phases) == pytest.approx(0.10)
    # an offset on e- alone that pushes its trip point up by 30 mV
    offsets = np.array([0.0, 0.03, 0.0, 0.0])
    assert pam3measure.decision_margin(values, references, offsets, symbols, phases) == pytest.approx(0.08)
    # a lower slicer above MID decides wrong: negative margin
    references[3] = 0.55
    assert pam3measure.decision_margin(values, references, np.zeros(4), symbols, phases) == pytest.approx(-0.06)
    with pytest.raises(ValueError):
        pam3measure.decision_margin(values, references[:3], np.zeros(4), symbols, phases)


def test_align_and_decode():
    bits = np.random.default_rng(5).integers(0, 2, 36)
    sent = np.concatenate([[2, 2, 2], ternary.encode(bits), [2, 2]])
    received = sent[3:3 + 24].copy()
    assert pam3measure.align(sent, received, range(0, 6)) == 3
    assert pam3measure.compare_decoded(bits, received) == (0, 36, 0)
    # one symbol wrong gives at most three bit errors, and a low-low pair counts invalid
    broken = received.copy()
    broken[0], broken[1] = 0, 0
    errors, compared, invalid = pam3measure.compare_decoded(bits, broken)
    assert 0 < errors <= 3 and compared == 36 and invalid == 1
    # the pair phase off by one symbol garbles many bits
    assert pam3measure.compare_decoded(bits, sent[4:4 + 24])[0] > 6
    with pytest.raises(ValueError):
        pam3measure.compare_decoded(bits, received[:-2])


def test_rlm():
    assert pam3measure.rlm(0.70, 0.49, 0.28) == pytest.approx(1.0)
    assert pam3measure.rlm(0.70, 0.50, 0.28) == pytest.approx(2 * 0.20 / 0.42)
    assert pam3measure.rlm(0.70, 0.48, 0.28) == pytest.approx(2 * 0.20 / 0.42)
    with pytest.raises(ValueError):
        pam3measure.rlm(0.28, 0.49, 0.70)


def test_each_eye_reads_its_own_slicers():
    symbols = np.array([2, 1, 0, 2, 1, 0])
    phases = np.array([0, 0, 0, 1, 1, 1])
    level = np.choose(symbols, [0.28, 0.49, 0.70]).astype(float)
    values = np.tile(level, (4, 1))
    # the odd - slicer samples late, where its MID has fallen by 50 mV
    values[3, 4] = 0.44
    heights = pam3measure.eye_heights(values, symbols, phases)
    assert heights["lower", 1] == pytest.approx(0.44 - 0.28)
    assert heights["upper", 1] == pytest.approx(0.70 - 0.49)
    references = np.tile([[0.60], [0.38], [0.60], [0.38]], (1, 6))
    assert pam3measure.decision_margin(values, references, np.zeros(4), symbols, phases) == pytest.approx(0.06)
    with pytest.raises(ValueError):
        pam3measure.eye_heights(values[:3], symbols, phases)
