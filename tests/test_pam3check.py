from pathlib import Path

import numpy as np
import pytest

from dilinkscan import pam3check, ternary
from dilinkscan.characterise import Characterisation

CASES = Path(__file__).parent / "cases"
SPU = 25


def record():
    return Characterisation.from_json(CASES / "pam3_plant_tt.json")


def test_settled_levels_read_the_last_ui_of_long_runs():
    symbols = np.array([2] * 10 + [0] * 60 + [1] * 60 + [2] * 5)
    targets = {0: 0.35, 1: 0.47, 2: 0.58}
    line = np.repeat([targets[s] for s in symbols], SPU)
    # a slow approach that has not quite ended in the last UI of each run
    line = line + 0.002 * np.tile(np.linspace(1, 0, SPU), len(symbols))
    levels = pam3check.settled_levels(line, symbols, SPU)
    assert set(levels) == {0, 1}
    assert levels[0] == pytest.approx(0.351) and levels[1] == pytest.approx(0.471)


@pytest.mark.parametrize("line", [np.zeros(10), np.full(135 * SPU, np.nan)])
def test_settled_levels_fail_on_a_short_or_broken_line(line):
    with pytest.raises(ValueError):
        pam3check.settled_levels(line, np.array([2] * 10 + [0] * 60 + [1] * 65), SPU)


def eye_line(high_low, mid_high, mid_low, low_high, symbols, delay):
    """A line whose samples at `delay` give the upper eye high_low - mid_high and the lower mid_low - low_high."""
    line = np.zeros(len(symbols) * SPU + SPU)
    values = {2: high_low, 1: (mid_high + mid_low) / 2, 0: low_high}
    n = np.arange(len(symbols))
    line[n * SPU + delay] = [values[s] for s in symbols]
    line[np.flatnonzero(symbols == 1)[0] * SPU + delay] = mid_high
    line[np.flatnonzero(symbols == 1)[1] * SPU + delay] = mid_low
    return line


def test_worst_eye_is_the_lower_eye():
    symbols = np.array([2, 1, 0, 1, 2, 0, 1, 2, 1, 0] * 4)
    upper = eye_line(0.60, 0.50, 0.45, 0.40, symbols, 5)
    assert pam3check.worst_eye(upper, symbols, 0, len(symbols), SPU, 5) == pytest.approx(0.05)
    lower = eye_line(0.60, 0.50, 0.42, 0.40, symbols, 5)
    assert pam3check.worst_eye(lower, symbols, 0, len(symbols), SPU, 5) == pytest.approx(0.02)


@pytest.mark.parametrize("order", [(5, 12), (12, 5)])
def test_eyes_take_the_decks_best_delay_for_both(order):
    symbols = np.array([2, 1, 0, 1, 2, 0, 1, 2, 1, 0] * 4)
    line = eye_line(0.60, 0.50, 0.45, 0.40, symbols, 5) + eye_line(0.60, 0.52, 0.43, 0.40, symbols, 12)
    model = line.copy()
    model[np.arange(len(symbols)) * SPU + 5] *= 0.9
    deck, model_eye, delay = pam3check.eyes(line, model, symbols, 0, len(symbols), SPU, order)
    assert delay == 5 and deck == pytest.approx(0.05)
    assert model_eye == pytest.approx(pam3check.worst_eye(model, symbols, 0, len(symbols), SPU, 5))


def test_model_of_the_step_deck_sits_at_the_records_levels():
    edges = record()
    stimulus = pam3check.step_stimulus()
    model = pam3check.model_line(edges, stimulus)
    figures = pam3check.compare(model, model, stimulus, 0, SPU)
    assert figures["rms_mv"] == 0 and figures["max_mv"] == 0
    for symbol in (ternary.LOW, ternary.MID):
        assert figures[f"level_{symbol}_model_mv"] == pytest.approx(edges.pam3.settled_level(symbol) * 1e3, abs=1e-6)
        assert figures[f"level_{symbol}_deck_mv"] == figures[f"level_{symbol}_model_mv"]


def test_a_deck_with_a_wider_swing_shows_a_known_eye_error():
    edges = record()
    stimulus = pam3check.coded_stimulus()
    model = pam3check.model_line(edges, stimulus)
    middle = edges.pam3.settled_level(ternary.MID)
    figures = pam3check.compare(middle + 1.1 * (model - middle), model, stimulus, 32, SPU)
    assert figures["eye_mv"] == pytest.approx(1.1 * figures["model_eye_mv"])
    assert figures["eye_error_pct"] == pytest.approx(100 / 11)
    assert "level_0_deck_mv" not in figures

    shifted = pam3check.compare(model + 0.004, model, stimulus, 32, SPU)
    assert shifted["rms_mv"] == pytest.approx(4.0) and shifted["max_mv"] == pytest.approx(4.0)
    assert shifted["eye_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_coded_stimulus_is_the_lanes_3b2s_after_its_idle_symbols():
    stimulus = pam3check.coded_stimulus()
    assert np.all(stimulus.victim[:32] == ternary.HIGH)
    bits, invalid = ternary.decode(stimulus.victim[32:32 + 254])
    assert invalid == 0 and len(bits) == 381


def test_compare_fails_on_lines_of_unequal_length():
    stimulus = pam3check.step_stimulus()
    model = pam3check.model_line(record(), stimulus)
    with pytest.raises(ValueError):
        pam3check.compare(model[:-1], model, stimulus, 0, SPU)


def test_run_deck_takes_the_runs_codes_cells_and_models(tmp_path, monkeypatch):
    from dataclasses import replace

    folder = tmp_path / "run" / "spec" / "pam3" / "tt"
    folder.mkdir(parents=True)
    (tmp_path / "run" / "spice").mkdir()
    (tmp_path / "run" / "spice" / ".spiceinit").write_text("osdi bsimcmg.osdi\n")
    edges = replace(record(), extra={"pam3_codes": {"zpd": ternary.leg_code(25, ternary.PULL_DOWN, 8, 32),
                                                    "zpu": ternary.leg_code(24, ternary.PULL_UP, 8, 32), "ztt": 96, "slew": 1}})
    decks = []

    def run(text, out, name, outputs, timeout):
        decks.append(text)
        pam3check.spice.CPU_SECONDS[str(out / name)] = 1.0

    monkeypatch.setattr(pam3check.spice, "run", run)
    wave = pam3check.run_deck(folder, pam3check.step_stimulus(), edges, tmp_path / "step")
    assert wave == tmp_path / "step" / "edges.txt"
    assert (tmp_path / "step" / ".spiceinit").read_text() == "osdi bsimcmg.osdi\n"
    deck = decks[0]
    assert f".include {folder / 'header.spice'}" in deck and f".include {folder / 'cells.spice'}" in deck
    assert "Xtermination inp 0 0 0 0 0 vdd vdd 0 " in deck


def neighbour_line(stimulus, per_half_swing, spu=SPU):
    """A victim line that moves per_half_swing[i] for each half swing of neighbour i from HIGH, with a
    transient at every change that has died out long before the run ends."""
    line = np.full(stimulus.symbols * spu, 0.45)
    for symbols, k in zip(stimulus.aggressors, per_half_swing):
        line += k * np.repeat(np.asarray(symbols, dtype=float) - ternary.HIGH, spu)
    changes = np.flatnonzero(np.any(np.diff(np.stack(stimulus.aggressors), axis=1) != 0, axis=0)) + 1
    t = np.arange(len(line)) / spu
    for n in changes:
        line += np.where(t >= n, 0.01 * np.exp(-(t - n) / 1.5), 0.0)
    return line


def test_neighbour_shifts_give_each_neighbours_own_move():
    stimulus = pam3check.neighbour_stimulus()
    shifts = pam3check.neighbour_shifts(neighbour_line(stimulus, (0.001, -0.003)), stimulus.aggressors, SPU)
    # agg1 at LOW, MID, HIGH, then agg2 at LOW, MID
    expected = {1: -0.002, 2: -0.001, 3: 0.0, 4: 0.006, 5: 0.003}
    assert shifts.keys() == expected.keys()
    for k, value in expected.items():
        assert shifts[k] == pytest.approx(value, abs=1e-6)


def test_short_neighbour_runs_are_left_out():
    aggressors = (np.array([2] * 8 + [0] * 10 + [1] * 40), np.full(58, 2))
    line = np.repeat(0.001 * (aggressors[0] - 2.0), SPU)
    assert pam3check.neighbour_shifts(line, aggressors, SPU) == {2: pytest.approx(-0.001)}


@pytest.mark.parametrize("line, aggressors", [
    (np.zeros(58 * SPU), (np.full(58, 2), np.full(58, 2))),
    (np.zeros(10), (np.array([2] * 8 + [0] * 50), np.full(58, 2))),
    (np.full(58 * SPU, np.nan), (np.array([2] * 8 + [0] * 50), np.full(58, 2))),
])
def test_neighbour_shifts_fail_on_quiet_neighbours_or_a_broken_line(line, aggressors):
    with pytest.raises(ValueError):
        pam3check.neighbour_shifts(line, aggressors, SPU)


def test_compare_reads_a_neighbour_model_that_holds_a_level():
    stimulus = pam3check.neighbour_stimulus()
    deck = neighbour_line(stimulus, (0.0, 0.0))
    model = neighbour_line(stimulus, (0.0, 0.002))
    figures = pam3check.compare(np.concatenate([deck, deck[-SPU * 12:]]), np.concatenate([model, model[-SPU * 12:]]),
                                stimulus, 0, SPU)
    assert figures["neighbour_run_4_deck_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["neighbour_run_4_model_mv"] == pytest.approx(-4.0)
    assert figures["neighbour_shift_error_mv"] == pytest.approx(4.0)
    assert "eye_mv" not in figures
