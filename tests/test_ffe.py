from pathlib import Path

import numpy as np
import pytest

from dilinkscan import ffe, pam3mer
from dilinkscan.characterise import Characterisation
from dilinkscan.plant import Plant
from dilinkscan.ternary import HIGH, LOW, MID

from test_plant import HIGH as RAIL_HIGH, LOW as RAIL_LOW, SPU, step_corner

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def pam3_tt():
    return Characterisation.from_json(CASES / "pam3_plant_tt.json")


def test_weight_zero_is_the_nrz_plant():
    corner = step_corner(post_cursor=0.2)
    assert np.array_equal(Plant(corner, ffe_weight=0).steady_values(40), Plant(corner).steady_values(40))


def test_post_tap_edges_are_the_inverted_history_one_ui_later():
    corner = step_corner(arrival=1.3, post_cursor=0.2)
    plain, shaped = Plant(corner), Plant(corner, ffe_weight=8)
    alpha = 0.25
    # rise_00 takes fall_11 one UI late, and fall_01 takes rise_10
    for row, inverse in ((0, 2), (3, 1)):
        expected = (1 - alpha) * plain.victim_edges[row]
        expected[SPU:] += alpha * plain.victim_edges[inverse][:-SPU]
        assert np.allclose(shaped.victim_edges[row][:-1], expected[:-1])
    assert shaped.victim_edges[0][-1] == pytest.approx(0.5 * plain.swing)


@pytest.mark.parametrize("weight", [4, 8, 24])
def test_long_runs_sit_alpha_in_from_each_rail(weight):
    alpha = weight / 32
    swing = RAIL_HIGH - RAIL_LOW
    shaped = Plant(step_corner(arrival=1.5), ffe_weight=weight)
    line = np.array([1] * 20 + [0] * 20, dtype=np.int8)
    values = shaped._grid_values(np.array([15 * SPU, 35 * SPU]), line=lambda n: line[np.clip(n, 0, 39)])
    assert values[0] == pytest.approx(RAIL_HIGH - alpha * swing, abs=1e-9)
    assert values[1] == pytest.approx(RAIL_LOW + alpha * swing, abs=1e-9)


@pytest.mark.parametrize("weight", [-1, 32, 1.5, True])
def test_bad_nrz_weight_fails(weight):
    with pytest.raises(ValueError):
        Plant(step_corner(), ffe_weight=weight)


def test_section_at_its_own_setting_is_the_record(pam3_tt):
    section = pam3_tt.pam3
    assert ffe.pam3_section(pam3_tt, section.weight, section.share) is section


@pytest.mark.parametrize("weight", [0, 5, 12])
def test_section_matches_the_synthetic_driver_at_the_record_share(pam3_tt, weight):
    moved = ffe.pam3_section(pam3_tt, weight, pam3_tt.pam3.share)
    built = pam3mer.synthetic_pam3(pam3_tt, weight, pam3_tt.pam3.share)
    for key in pam3mer.EDGES:
        assert np.abs(moved.edges[key] - built.edges[key]).max() < 2e-6
    assert moved.level == pytest.approx(built.level, abs=2e-6)
    assert (moved.weight, moved.share) == (weight, pam3_tt.pam3.share)


def test_share_moves_the_mid_alone(pam3_tt):
    swing = float(pam3_tt.victim.rise_00[-1])
    share = pam3_tt.pam3.share
    low, high = ffe.pam3_section(pam3_tt, 8, share), ffe.pam3_section(pam3_tt, 8, share + 4)
    assert high.settled_level(MID) - low.settled_level(MID) == pytest.approx(4 / 64 * swing, abs=1e-6)
    for symbol in (LOW, HIGH):
        assert high.settled_level(symbol) == pytest.approx(low.settled_level(symbol), abs=1e-6)


def test_weight_pulls_the_rails_in(pam3_tt):
    swing = float(pam3_tt.victim.rise_00[-1])
    zero, quarter = ffe.pam3_section(pam3_tt, 0, 32), ffe.pam3_section(pam3_tt, 8, 32)
    assert zero.settled_level(HIGH) - quarter.settled_level(HIGH) == pytest.approx(swing / 4, abs=1e-6)
    assert quarter.settled_level(LOW) - zero.settled_level(LOW) == pytest.approx(swing / 4, abs=1e-6)


@pytest.mark.parametrize("weight, share", [(32, 32), (-1, 32), (8, 65), (8, -1), (8.0, 32), (8, None)])
def test_bad_setting_fails(pam3_tt, weight, share):
    with pytest.raises(ValueError):
        ffe.pam3_section(pam3_tt, weight, share)


def test_record_without_pam3_fails():
    with pytest.raises(ValueError):
        ffe.pam3_section(step_corner(), 8, 16)
    with pytest.raises(ValueError):
        ffe.FfeOracle(step_corner(), pam3=True)


def test_oracle_follows_its_setting(pam3_tt):
    oracle = ffe.FfeOracle(pam3_tt, pam3=True, weight=8, share=16)
    first = oracle.plant
    oracle.set_ffe(0, 16)
    assert oracle.plant is not first and oracle.plant.pam3.weight == 0
    oracle.set_ffe(8, 16)
    assert oracle.plant is first
    nrz = ffe.FfeOracle(step_corner(), pam3=False, weight=4, share=0)
    plant = nrz.plant
    nrz.set_ffe(4, 32)
    assert nrz.plant is plant and plant.ffe_weight == 4


def test_settled_fixture_is_its_generator_output(pam3_tt):
    committed = Characterisation.from_json(CASES / "pam3_plant_settled.json")
    built = ffe.settled_within_a_ui(pam3_tt)
    assert np.array_equal(committed.victim.rise_00, built.victim.rise_00)
    for key in pam3mer.EDGES:
        assert np.allclose(committed.pam3.edges[key], built.pam3.edges[key], atol=1e-12)
    assert (committed.pam3.weight, committed.pam3.share) == (0, pam3_tt.pam3.share)
    assert "python3 -m dilinkscan.ffe" in (CASES / "pam3_plant_settled.json").read_text()[:200]


def test_settled_edges_reach_their_swing_within_a_ui(pam3_tt):
    built = ffe.settled_within_a_ui(pam3_tt)
    rise = built.victim.rise_00
    swing = rise[-1]
    start = np.argmax(rise > 0)
    assert rise[start + SPU_TT] == pytest.approx(swing)
    assert swing == pytest.approx(pam3_tt.victim.rise_00[-1])


SPU_TT = 25


def test_linear_difference_of_a_linear_record_is_its_rounding(pam3_tt):
    # the fixture's edges are rounded to 1 uV, which adds up over the pattern
    found = ffe.linear_difference(pam3_tt)
    assert found["largest"] < 2e-5 and found["rms"] < 2e-5
    assert all(abs(value) < 2e-5 for value in found["levels"].values())


def gauged(section, pair, shift):
    """The section with g(t) added to the edges into a changing pair and g(t + UI) taken off those out of it."""
    from dataclasses import replace

    spu, length = section.spu, section.length
    g = np.zeros(length)
    g[3 * spu:9 * spu] = shift * np.sin(np.linspace(0, np.pi, 6 * spu))
    later = np.concatenate([g[spu:], np.zeros(spu)])
    edges = dict(section.edges)
    for key in pam3mer.EDGES:
        if key[1:] == pair:
            edges[key] = edges[key] + g
        if key[:2] == pair:
            edges[key] = edges[key] - later
    return replace(section, edges=edges)


def test_linear_difference_ignores_the_gauge_and_finds_a_level(pam3_tt):
    from dataclasses import replace

    moved = replace(pam3_tt, pam3=gauged(pam3_tt.pam3, (HIGH, MID), 0.05))
    assert np.abs(moved.pam3.edges[(LOW, HIGH, MID)] - pam3_tt.pam3.edges[(LOW, HIGH, MID)]).max() > 0.04
    assert ffe.linear_difference(moved)["largest"] < 2e-5
    lower = replace(pam3_tt, pam3=replace(pam3_tt.pam3, level=pam3_tt.pam3.level - 0.002))
    found = ffe.linear_difference(lower)
    assert found["largest"] == pytest.approx(0.002, abs=2e-5) and found["rms"] == pytest.approx(0.002, abs=2e-5)
    assert all(value == pytest.approx(-0.002, abs=2e-5) for value in found["levels"].values())


def test_linear_difference_finds_a_bump_on_one_edge(pam3_tt):
    from dataclasses import replace

    spu = pam3_tt.pam3.spu
    edges = dict(pam3_tt.pam3.edges)
    bump = np.zeros(pam3_tt.pam3.length)
    bump[2 * spu:3 * spu] = 0.005
    edges[(HIGH, MID, LOW)] = edges[(HIGH, MID, LOW)] + bump
    found = ffe.linear_difference(replace(pam3_tt, pam3=replace(pam3_tt.pam3, edges=edges)))
    assert found["largest"] == pytest.approx(0.005, abs=2e-5)
    assert 1e-4 < found["rms"] < 0.003
    assert all(abs(value) < 2e-5 for value in found["levels"].values())


def test_linear_difference_needs_a_pam3_section():
    with pytest.raises(ValueError):
        ffe.linear_difference(step_corner())
