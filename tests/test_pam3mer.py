import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dilinkscan import pam3mer, ternary
from dilinkscan.characterise import Characterisation
from dilinkscan.pam3mer import EDGES, Pam3Edges

CASES = Path(__file__).parent / "cases"
SPU = 10
FREE_UI = 10
NEIGHBOUR_UI = 8
LENGTH_UI = 16
LEAD_UI = 1
TAU_UI = 3.0
SYMBOLS = 520
ALPHA = 0.25
SWING = 0.42
LOW_LEVEL = 0.28


def drive(y, z, alpha=ALPHA):
    return ((1 - alpha) * z + alpha * (ternary.HIGH - y)) / 2


def known_edges(tail=0.0):
    """A three-level FFE line with a bump that depends on all three symbols, so no linear model fits it.

    A fraction `tail` of the step settles slowly, as exp(-t / TAU_UI) from FREE_UI on.
    """
    t = np.arange(LENGTH_UI * SPU) / SPU
    after = np.clip(t - 1.5, 0.0, None)
    fast = np.where(t < FREE_UI, 1 - np.exp(-after / 0.6), 1.0)
    left = np.exp(-(FREE_UI - 1.5) / 2.0)
    slow = np.where(t < FREE_UI, 1 - np.exp(-after / 2.0), 1 - left * np.exp(-(t - FREE_UI) / TAU_UI))
    step = (1 - tail) * fast + tail * slow
    bump = np.where(t < FREE_UI - 2, after / 0.8 * np.exp(1 - after / 0.8), 0.0)
    edges = {}
    for x, y, z in EDGES:
        shape = ((3 * x + 7 * y + 5 * z) % 5 - 2) * 0.003
        edges[(x, y, z)] = (drive(y, z) - drive(x, y)) * SWING * step + shape * bump * (y != z)
    pulse = [0.004 * np.exp(-((t - 2.0) / 0.3) ** 2), 0.003 * np.exp(-((t - 2.4) / 0.35) ** 2)]
    return Pam3Edges(edges=edges, level=LOW_LEVEL + SWING * drive(2, 2), start=(2, 2), neighbour_rise=pulse,
                     neighbour_fall=[-1.15 * edge for edge in pulse], neighbour_start=(2, 2), residual_rms=0.0,
                     spu=SPU, weight=8, share=17)


def random_symbols(count, seed, idle=ternary.HIGH):
    generator = np.random.default_rng(seed)
    return np.concatenate([np.full(4, idle), generator.integers(0, 3, count - 4)]).astype(np.int8)


def held(symbols):
    return np.concatenate([symbols, np.full(LENGTH_UI, symbols[-1])])


def deck(truth, seed=1):
    """Victim and neighbours on their own random symbols, every line held at its last symbol at the end."""
    victim = held(random_symbols(SYMBOLS, seed))
    neighbours = [held(random_symbols(SYMBOLS, seed + 1)), held(random_symbols(SYMBOLS, seed + 2, ternary.LOW))]
    v = pam3mer.pam3_superpose(truth, victim, neighbours, 0, len(victim) * SPU)
    return v, victim, neighbours


def extract(v, victim, neighbours, **options):
    return pam3mer.extract_pam3_edges(v, victim, neighbours, SPU, 0, FREE_UI, NEIGHBOUR_UI, LENGTH_UI,
                                      lead_ui=LEAD_UI, weight=8, share=17, **options)


def unseen(truth, found, count=300):
    victim = random_symbols(count, 91, ternary.MID)
    neighbours = [random_symbols(count, 92), random_symbols(count, 93)]
    return (pam3mer.pam3_superpose(truth, victim, neighbours, 0, count * SPU),
            pam3mer.pam3_superpose(found, victim, neighbours, 0, count * SPU))


# transitions

def test_transitions_name_each_pair_change_and_skip_held_symbols():
    symbols = np.array([2, 2, 1, 1, 0, 2, 2, 2])
    found = pam3mer.victim_transitions(symbols)
    launched = {pam3mer.edge_name(key): list(n) for key, n in found.items() if len(n)}
    assert launched == {"221": [2], "211": [3], "110": [4], "102": [5], "022": [6]}
    assert list(pam3mer.victim_transitions(symbols, before=0)[(0, 0, 2)]) == [0]


def test_neighbour_steps_count_half_swings():
    moves = pam3mer.neighbour_transitions(np.array([1, 1, 2, 0, 1, 1]))
    assert list(moves["rise"]) == [2, 4]
    assert list(moves["fall"]) == [3, 3]
    assert list(pam3mer.neighbour_transitions(np.array([1, 1]), before=2)["fall"]) == [0]


# extraction

def test_known_ffe_line_is_recovered_and_predicts_an_unseen_one():
    truth = known_edges()
    v, victim, neighbours = deck(truth)
    found = extract(v, victim, neighbours)
    assert found.residual_rms < 1e-6
    assert found.start == (2, 2) and found.neighbour_start == (2, 0)
    for s in (ternary.LOW, ternary.MID, ternary.HIGH):
        assert found.settled_level(s) == pytest.approx(LOW_LEVEL + SWING * drive(s, s), abs=1e-6)
    for i in range(2):
        assert np.allclose(found.neighbour_rise[i], truth.neighbour_rise[i], atol=1e-6)
        assert np.allclose(found.neighbour_fall[i], truth.neighbour_fall[i], atol=1e-6)
    expected, predicted = unseen(truth, found)
    assert np.max(np.abs(predicted - expected)) < 1e-3
    assert np.max(np.abs(predicted - expected)) < 1e-6


def test_tails_beyond_the_free_span_are_fitted():
    truth = known_edges(tail=0.2)
    v, victim, neighbours = deck(truth, seed=4)
    found = extract(v, victim, neighbours, tail_taus=(TAU_UI,))
    expected, predicted = unseen(truth, found)
    assert found.residual_rms < 1e-5
    assert np.max(np.abs(predicted - expected)) < 1e-3

    # without tails the same deck leaves a residual it can't explain
    assert extract(v, victim, neighbours).residual_rms > 10 * found.residual_rms


def test_three_tail_constants_fit_and_predict():
    """The characterisation's own tails, 2, 6 and 20 UI, whose changing-pair terms are dependent."""
    taus = (2.0, 6.0, 20.0)
    truth = known_edges()
    t = np.arange(LENGTH_UI * SPU) / SPU
    after = np.clip(t - FREE_UI, 0.0, None)
    tail = sum(amplitude * (np.exp(-after / tau) - 1) for amplitude, tau in zip((0.05, 0.03, 0.04), taus))
    edges = {(x, y, z): edge + (drive(y, z) - drive(x, y)) * SWING * np.where(t < FREE_UI, 0.0, tail)
             for (x, y, z), edge in truth.edges.items()}
    truth = replace(truth, edges=edges)
    v, victim, neighbours = deck(truth, seed=6)
    found = extract(v, victim, neighbours, tail_taus=taus)
    expected, predicted = unseen(truth, found)
    assert found.residual_rms < 1e-6
    assert np.max(np.abs(predicted - expected)) < 1e-6


def test_given_neighbour_edges_leave_the_same_fit():
    truth = known_edges()
    v, victim, neighbours = deck(truth)
    given = extract(v, victim, neighbours, neighbour_edges=(truth.neighbour_rise, truth.neighbour_fall))
    assert given.residual_rms < 1e-6

    # doubled neighbour edges must show in the residual
    doubled = extract(v, victim, neighbours, neighbour_edges=([2 * e for e in truth.neighbour_rise],
                                                               [2 * e for e in truth.neighbour_fall]))
    assert doubled.residual_rms > 1e-4


def design(symbols, free_ui, lead_ui):
    """One sample phase of the victim's free samples up to the last symbol: row m, column (edge, lag)."""
    rows = len(symbols)
    lags = free_ui - lead_ui
    matrix = np.zeros((rows + free_ui, len(EDGES) * lags))
    for e, launches in enumerate(pam3mer.victim_transitions(symbols).values()):
        for k in range(lags):
            matrix[launches + lead_ui + k, e * lags + k] += 1.0
    return matrix[:rows]


@pytest.mark.parametrize("free_ui, lead_ui", [(12, 0), (10, 1)])
def test_pair_change_edges_are_rank_deficient(free_ui, lead_ui):
    matrix = design(random_symbols(SYMBOLS, 7), free_ui, lead_ui)
    unknowns = matrix.shape[1]
    rank = np.linalg.matrix_rank(matrix)
    # one lag chain of the six pairs that change, over every lag but the last
    assert rank == unknowns - 6 * (free_ui - lead_ui - 1)
    assert rank < unknowns


def test_prediction_does_not_depend_on_the_gauge():
    truth = known_edges()
    v, victim, neighbours = deck(truth)
    found = extract(v, victim, neighbours)

    # minimum norm is one gauge and the known edges another
    assert max(np.max(np.abs(found.edges[key] - truth.edges[key])) for key in EDGES) > 1e-3

    # any function added to the edges into a changing pair and taken off those out of it, one UI on
    generator = np.random.default_rng(3)
    moved = dict(found.edges)
    for a, b in [(0, 1), (2, 0), (1, 2)]:
        g = np.zeros(LENGTH_UI * SPU)
        g[(LEAD_UI + 1) * SPU:FREE_UI * SPU] = generator.normal(0.0, 0.05, (FREE_UI - 1 - LEAD_UI) * SPU)
        for x in pam3mer.SYMBOLS:
            moved[(x, a, b)] = moved[(x, a, b)] + g
        for z in pam3mer.SYMBOLS:
            moved[(a, b, z)] = moved[(a, b, z)] - np.concatenate([g[SPU:], np.zeros(SPU)])
    other = replace(found, edges=moved)
    first, second = unseen(found, other)
    assert np.max(np.abs(first - second)) < 1e-9

    # the same change on one edge alone is no gauge
    broken = dict(found.edges)
    broken[(2, 0, 1)] = broken[(2, 0, 1)] + g
    first, second = unseen(found, replace(found, edges=broken))
    assert np.max(np.abs(first - second)) > 1e-3


def test_a_deck_that_never_sends_mid_fails():
    truth = known_edges()
    victim = held(np.where(random_symbols(SYMBOLS, 1) == 1, 2, random_symbols(SYMBOLS, 1)).astype(np.int8))
    neighbours = [held(random_symbols(SYMBOLS, 2)), held(random_symbols(SYMBOLS, 3))]
    v = pam3mer.pam3_superpose(truth, victim, neighbours, 0, len(victim) * SPU)
    with pytest.raises(ValueError, match="do not excite edge"):
        extract(v, victim, neighbours)


def test_extraction_inputs_are_checked():
    truth = known_edges()
    v, victim, neighbours = deck(truth)
    with pytest.raises(ValueError, match="other than"):
        extract(v, np.where(victim == 2, 3, victim), neighbours)
    with pytest.raises(ValueError, match="neighbour sequences"):
        extract(v, victim, neighbours[:1])
    with pytest.raises(ValueError, match="before the"):
        extract(v, victim[:100], neighbours)
    with pytest.raises(ValueError, match="non-finite"):
        extract(np.where(np.arange(len(v)) == 500, np.nan, v), victim, neighbours)


# the record

def synthetic_record():
    return pam3mer.with_synthetic_pam3(Characterisation.from_json(CASES / "plant_tt.json"))


def test_record_round_trips_through_json(tmp_path):
    record = synthetic_record()
    record.to_json(tmp_path / "record.json", generated="test")
    again = Characterisation.from_json(tmp_path / "record.json")
    assert again.pam3.weight == 8 and again.pam3.share == 34 and again.pam3.start == (2, 2)
    for key in EDGES:
        assert np.array_equal(again.pam3.edges[key], record.pam3.edges[key])
    assert np.array_equal(again.pam3.neighbour_fall[1], record.pam3.neighbour_fall[1])
    assert again.pam3.level == record.pam3.level


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_nrz_fixtures_read_unchanged(corner):
    text = (CASES / f"plant_{corner}.json").read_text()
    record = Characterisation.from_json(CASES / f"plant_{corner}.json")
    assert record.pam3 is None
    assert "pam3" not in record.to_dict()
    with pytest.raises(ValueError, match="no PAM3 section"):
        pam3mer.pam3_superpose(record, [2, 2, 1], None, 0, 3 * record.spu)
    data = json.loads(text)
    assert record.to_dict(data["generated"]) == data


def damaged(section):
    data = synthetic_record().to_dict()
    section(data["pam3"])
    return data


@pytest.mark.parametrize("damage, message", [
    (lambda p: p["edges"].pop("012"), "pair changes"),
    (lambda p: p["edges"].update({"222": p["edges"]["221"]}), "pair changes"),
    (lambda p: p["edges"]["120"].pop(), "finite samples"),
    (lambda p: p["edges"].update({k: v[:-1] for k, v in p["edges"].items()}), "whole UIs"),
    (lambda p: p["edges"]["120"].__setitem__(40, float("nan")), "finite samples"),
    (lambda p: p["edges"].update({"12x": p["edges"].pop("120")}), "PAM3 edge"),
    (lambda p: p.update(start=[2, 1]), "settled pair"),
    (lambda p: p.update(start=[3, 3]), "settled pair"),
    (lambda p: p.update(level="high"), "level"),
    (lambda p: p.update(residual_rms=float("inf")), "residual_rms"),
    (lambda p: p.update(weight=32), "weight"),
    (lambda p: p.update(share=8.5), "share"),
    (lambda p: p.update(share=65), "share"),
    (lambda p: p["neighbour_rise"].pop(), "neighbours"),
    (lambda p: p["neighbour_fall"][0].pop(), "neighbour fall"),
    (lambda p: p.update(neighbour_start=[2]), "neighbour start"),
    (lambda p: p.pop("level"), "incomplete"),
    (lambda p: p.pop("edges"), "incomplete"),
    (lambda p: p.update(edges=[1, 2, 3]), "keyed"),
])
def test_damaged_pam3_section_fails(damage, message):
    with pytest.raises(ValueError, match=message):
        Characterisation.from_dict(damaged(damage))


def test_pam3_section_must_match_the_record():
    record = synthetic_record()
    with pytest.raises(ValueError, match="samples a UI"):
        replace(record, pam3=replace(record.pam3, spu=5, edges={k: e[::5] for k, e in record.pam3.edges.items()},
                                     neighbour_rise=[e[::5] for e in record.pam3.neighbour_rise],
                                     neighbour_fall=[e[::5] for e in record.pam3.neighbour_fall]))
    with pytest.raises(ValueError, match="PAM3 edges"):
        replace(record, pam3={"edges": {}})
    data = record.to_dict()
    data["pam3"] = "missing"
    with pytest.raises(ValueError, match="not a record"):
        Characterisation.from_dict(data)
    small = record.resampled(5)
    assert small.pam3.spu == 5 and len(small.pam3.edges[(0, 1, 2)]) == len(small.victim.rise_00)


# streams

def streams_of(symbols, before=ternary.HIGH):
    a, b = ternary.thermometer(symbols)
    a_before, b_before = ternary.thermometer([before])
    a_post, b_post = ternary.post_streams(a, b, int(a_before[0]), int(b_before[0]))
    return a, b, a_post, b_post


def test_streams_give_the_line_of_their_symbols():
    record = synthetic_record()
    symbols = random_symbols(200, 21, ternary.MID)
    count = 200 * record.spu
    found, before = pam3mer.symbols_from_streams(*streams_of(symbols, ternary.LOW))
    assert np.array_equal(found, symbols) and before == ternary.LOW
    expected = pam3mer.pam3_superpose(record, symbols, None, 0, count, before=ternary.LOW)
    assert np.array_equal(pam3mer.pam3_superpose_streams(record, *streams_of(symbols, ternary.LOW), None, 0, count),
                          expected)


def test_swapped_streams_fail():
    a, b, a_post, b_post = streams_of(random_symbols(200, 22))
    with pytest.raises(ValueError, match="swapped"):
        pam3mer.symbols_from_streams(b, a, a_post, b_post)


def test_uninverted_post_tap_fails():
    a, b, a_post, b_post = streams_of(random_symbols(200, 23))
    with pytest.raises(ValueError, match="uninverted"):
        pam3mer.symbols_from_streams(a, b, 1 - a_post, 1 - b_post)
    # inverted but not swapped
    inverted_a = np.concatenate([[a_post[0]], 1 - a[:-1]]).astype(np.int8)
    inverted_b = np.concatenate([[b_post[0]], 1 - b[:-1]]).astype(np.int8)
    with pytest.raises(ValueError, match="post"):
        pam3mer.symbols_from_streams(a, b, inverted_a, inverted_b)


def test_garbled_streams_fail():
    a, b, a_post, b_post = streams_of(random_symbols(200, 24))
    with pytest.raises(ValueError, match="unequal"):
        pam3mer.symbols_from_streams(a, b[:-1], a_post, b_post)
    with pytest.raises(ValueError, match="stream b_post"):
        pam3mer.symbols_from_streams(a, b, a_post, np.where(b_post == 1, 2, b_post))
    with pytest.raises(ValueError, match="first post bits"):
        pam3mer.symbols_from_streams(a, b, np.concatenate([[0], a_post[1:]]), np.concatenate([[1], b_post[1:]]))


# the synthetic record

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_synthetic_levels_at_long_runs_are_linear(corner):
    record = Characterisation.from_json(CASES / f"pam3_plant_{corner}.json")
    section = record.pam3
    swing = record.victim.rise_00[-1]
    low = record.victim.level - swing
    alpha = section.weight / 32
    assert (section.weight, section.share) == (8, 34)
    run = 3 * section.length // section.spu
    for first in pam3mer.SYMBOLS:
        for last in pam3mer.SYMBOLS:
            symbols = np.array([first] * 2 + [last] * run)
            wave = pam3mer.pam3_superpose(record, symbols, None, 0, len(symbols) * section.spu)
            assert wave[0] == pytest.approx(low + swing * drive(first, first, alpha), abs=1e-5)
            assert wave[-1] == pytest.approx(low + swing * drive(last, last, alpha), abs=1e-5)

    # a lone step from a long run: main tap in the first UI, the post tap after it
    symbols = np.array([2] * 4 + [0] * run)
    wave = pam3mer.pam3_superpose(record, symbols, None, 0, len(symbols) * section.spu)
    unit = record.victim.rise_00 / swing
    first_ui = wave[4 * section.spu:5 * section.spu] - wave[0]
    assert np.allclose(first_ui, -(1 - alpha) * swing * unit[:section.spu], atol=1e-5)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_fixture_is_what_the_generator_writes(corner, tmp_path):
    committed = json.loads((CASES / f"pam3_plant_{corner}.json").read_text())
    assert f"python3 -m dilinkscan.pam3mer tests/cases/plant_{corner}.json" in committed["generated"]
    pam3mer.main([str(CASES / f"plant_{corner}.json"), str(tmp_path / "fixture.json")])
    written = json.loads((tmp_path / "fixture.json").read_text())
    assert written["pam3"] == committed["pam3"]
    nrz = json.loads((CASES / f"plant_{corner}.json").read_text())
    assert {k: v for k, v in committed.items() if k not in ("pam3", "generated")} == \
        {k: v for k, v in nrz.items() if k != "generated"}


def test_synthetic_neighbours_are_half_their_nrz_edges():
    record = synthetic_record()
    spu = record.spu
    quiet = pam3mer.pam3_superpose(record, [2] * 60, None, 0, 60 * spu)
    wave = pam3mer.pam3_superpose(record, [2] * 60, [[0] * 2 + [2] * 58, [0] * 60], 0, 60 * spu)
    rise = record.aggressors.rise[0]

    # both neighbours start a full swing under the record's, and the first then rises by it
    below = -2 * record.pam3.neighbour_final(0) - 2 * record.pam3.neighbour_final(1)
    assert np.allclose((wave - quiet)[:2 * spu], below, atol=1e-9)
    assert np.allclose((wave - quiet)[2 * spu:2 * spu + len(rise)], below + rise, atol=1e-6)


def test_quiet_and_garbled_superposition_inputs():
    record = synthetic_record()
    with pytest.raises(ValueError, match="neighbour sequences"):
        pam3mer.pam3_superpose(record, [2, 1, 0], [[2, 1, 0]], 0, 3 * record.spu)
    with pytest.raises(ValueError, match="other than"):
        pam3mer.pam3_superpose(record, [2, 1, 4], None, 0, 3 * record.spu)
    with pytest.raises(ValueError, match="end at sample"):
        pam3mer.pam3_superpose(record, [2, 1, 0], None, 0, 4 * record.spu)
    with pytest.raises(ValueError, match="not a PAM3 symbol"):
        pam3mer.pam3_superpose(record, [2, 1, 0], None, 0, 3 * record.spu, before=5)
