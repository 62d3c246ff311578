from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dilinkscan import characterise, mer, model, pam3eye, pam3mer, statistics, ternary
from dilinkscan.characterise import Characterisation
from dilinkscan.lanedeck import UI
from dilinkscan.pam3mer import EDGES, Pam3Edges

CASES = Path(__file__).parent / "cases"
SPU = 20
SWING = 0.4
LOW_LEVEL = 0.3
DELAY_UI = 3.0
RAMP_UI = 0.4
SYMBOLS = 1 << 13


def ideal(mid=0.5, aggressor=0.0, creep=0.0):
    """Three levels on straight ramps with no ISI past the ramp, the mid level at `mid` of the swing.

    DAC code c is 0.3 + 0.01 c volts, so codes 10 and 30 sit in the middle of the lower and upper
    eyes at mid = 0.5, and the eye centre is at delay code 64.
    """
    u = np.arange(32 * SPU) / SPU
    ramp = (1 - creep) * np.clip((u - DELAY_UI) / RAMP_UI, 0.0, 1.0) + creep * np.clip((u - DELAY_UI) / 20, 0.0, 1.0)
    level = {ternary.LOW: 0.0, ternary.MID: mid, ternary.HIGH: 1.0}
    edges = {(x, y, z): (level[z] - level[y]) * SWING * ramp for x, y, z in EDGES}
    bump = aggressor * np.exp(-((u - DELAY_UI - 0.5 - RAMP_UI / 2) / 0.15) ** 2)
    section = Pam3Edges(edges=edges, level=LOW_LEVEL + SWING, start=(ternary.HIGH, ternary.HIGH),
                        neighbour_rise=[bump, bump], neighbour_fall=[-bump, -bump],
                        neighbour_start=(ternary.HIGH, ternary.HIGH), residual_rms=0.0, spu=SPU, weight=0, share=16)
    victim = mer.VictimEdges(level=0.7, rise_00=SWING * ramp, rise_10=SWING * ramp, fall_11=-SWING * ramp,
                             fall_01=-SWING * ramp, residual_rms=0.0, spu=SPU)
    aggressors = mer.AggressorEdges(rise=[bump, bump], fall=[-bump, -bump], level=0.7, residual_rms=0.0, spu=SPU)
    even = (DELAY_UI + RAMP_UI / 2 + 0.5 - 2) * UI + (np.arange(128) - 64) * 0.1e-12
    return Characterisation(
        corner="tt", vdd=0.7, vddq=0.7, ui=UI, spu=SPU, victim=victim, aggressors=aggressors,
        offsets=np.zeros(4), sampling_delay=np.zeros(4), dac_map=LOW_LEVEL + np.arange(64) * 0.01,
        dac_settle_tau=1e-9, even_instant=even, odd_instant=even + UI, delay_settle=1e-9, source="test",
        pam3=section)


CENTRED = ((30, 10, 30, 10), 64)


def test_ideal_three_level_eye_has_its_known_width_and_height():
    # Each eye at its middle threshold is open from 0.8 of the ramp after a full-swing edge to
    # 0.2 of the ramp into the next one, so 1 - 0.4 ramps wide, and half the swing high.
    eye = pam3eye.estimate(ideal(), CENTRED, symbols=SYMBOLS, noise=0.0, jitter=0.0)
    assert np.all(np.abs(eye.widths - (1 - 0.5 * RAMP_UI) * UI) <= 1.5 * model.TIME_STEP)
    assert np.allclose(eye.heights, SWING / 2, atol=1e-3)
    assert np.array_equal(eye.widths, eye.noiseless_widths)
    assert eye.noiseless_height == pytest.approx(SWING / 2, abs=1e-3)
    assert eye.penalty == 0.0


def test_noise_and_jitter_cost_their_known_share():
    noisy = pam3eye.estimate(ideal(), CENTRED, symbols=SYMBOLS, noise=3e-3, jitter=0.0)
    assert np.allclose((SWING / 2 - noisy.heights) / 2, 21.1e-3, rtol=0.02)
    clean = pam3eye.estimate(ideal(), CENTRED, symbols=SYMBOLS, noise=0.0, jitter=0.0)
    jittered = pam3eye.estimate(ideal(), CENTRED, symbols=SYMBOLS, noise=0.0, jitter=1e-12)
    assert np.allclose(clean.widths - jittered.widths, 14.06e-12, rtol=0.02)


@pytest.mark.parametrize("mid, codes, worse", [(0.6, ((32, 12, 32, 12), 64), 0), (0.4, ((28, 8, 28, 8), 64), 1)])
def test_worse_eye_is_picked_in_either_order(mid, codes, worse):
    # With the mid level at 0.6 of the swing the upper eye is 0.4 swings high and 1 - 0.6 ramps
    # wide and the lower 0.6 high and 1 - 0.4 ramps wide; at 0.4 the other way round.
    eye = pam3eye.estimate(ideal(mid), codes, symbols=SYMBOLS, noise=0.0, jitter=0.0)
    small, large = 0.4 * SWING, 0.6 * SWING
    narrow, wide = (1 - 0.6 * RAMP_UI) * UI, (1 - 0.4 * RAMP_UI) * UI
    assert np.allclose(eye.heights[worse::2], small, atol=1e-3)
    assert np.allclose(eye.heights[1 - worse::2], large, atol=1e-3)
    assert np.all(np.abs(eye.widths[worse::2] - narrow) <= 1.5 * model.TIME_STEP)
    assert np.all(np.abs(eye.widths[1 - worse::2] - wide) <= 1.5 * model.TIME_STEP)
    assert eye.lowest % 2 == worse and eye.narrowest % 2 == worse
    assert eye.height == pytest.approx(small, abs=1e-3)
    assert abs(eye.width_ui * UI - narrow) <= 1.5 * model.TIME_STEP


def test_neighbours_switching_lower_every_eye_by_their_coupling():
    # A neighbour's two-half-swing step at the centre adds twice its 10 mV bump, so the two of
    # them can move a level by 40 mV either way
    quiet = pam3eye.estimate(ideal(aggressor=0.0), CENTRED, symbols=SYMBOLS)
    assert quiet.penalty == 0.0
    coupled = pam3eye.estimate(ideal(aggressor=0.01), CENTRED, symbols=SYMBOLS)
    assert np.allclose(coupled.quiet_heights, quiet.heights)
    assert coupled.penalty == pytest.approx(0.08, abs=0.006)


def eye_with(heights, quiet, widths):
    return pam3eye.Pam3Eye(heights=np.array(heights), quiet_heights=np.array(quiet), widths=np.array(widths),
                           quiet_widths=np.array(widths),
                           noiseless_height=0.1, noiseless_widths=np.array(widths), quiet_noiseless_height=0.1, ui=UI,
                           thresholds=np.zeros(4), codes=((0, 0, 0, 0), 0), samples=1, noise=3e-3, jitter=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slicer_in_either_order(order):
    heights = [0.030, 0.021, 0.025, 0.028][::order]
    quiet = [0.031, 0.030, 0.026, 0.029][::order]
    widths = [16e-12, 15e-12, 13e-12, 17e-12][::order]
    eye = eye_with(heights, quiet, widths)
    assert eye.height == pytest.approx(0.021)
    assert eye.penalty == pytest.approx(0.009)
    assert eye.width_ui == pytest.approx(13e-12 / UI)
    assert pam3eye.SLICER_NAMES[eye.lowest] == ("lower eye, even phase" if order == 1 else "upper eye, odd phase")
    assert pam3eye.worst([2.0, 1.0][::order]) == (1 if order == 1 else 0)
    assert pam3eye.worst([2.0, 1.0][::order], largest=True) == (0 if order == 1 else 1)


def test_worst_of_nothing_or_a_non_number_fails():
    for values in ([], [1.0, np.nan], [[1.0, 2.0]]):
        with pytest.raises(ValueError):
            pam3eye.worst(values)


def full_histograms():
    grid = statistics.Grid(0.0, 1e-3, 100)
    histograms = statistics.Histograms(grid, 3)
    for slicer in range(statistics.SLICER_COUNT):
        histograms.add(np.full((4, 3), 0.05), slicer, np.array([0, 1, 0, 1]))
    return histograms


def test_garbled_histograms_fail():
    pam3eye.check_histograms(full_histograms())
    negative = full_histograms()
    negative.counts[1, 2, 0, 3] = -1
    fractional = full_histograms()
    fractional.counts = fractional.counts.astype(float)
    empty = full_histograms()
    empty.counts[:, 3, 1] = 0
    uneven = full_histograms()
    uneven.counts[2, 0, 0, 50] += 1
    short = full_histograms()
    short.counts = short.counts[:, :3]
    for histograms, message in ((negative, "non-negative"), (fractional, "whole"), (empty, "lower eye, odd"),
                                (uneven, "unequal"), (short, "shape")):
        with pytest.raises(ValueError, match=message):
            pam3eye.check_histograms(histograms)
        with pytest.raises(ValueError):
            pam3eye.eye_from_histograms(histograms, np.zeros(4), 1e-12, 1, 3e-3, 0.0)


def test_sampled_values_match_the_whole_superposition():
    record = Characterisation.from_json(CASES / "pam3_plant_tt.json")
    section = record.pam3
    plan = pam3eye.sampling_plan(record, 43, np.array([-5e-12, 0.0, 7e-12]))
    victim, neighbours = pam3eye.line_symbols(900, seed=3)
    count = len(victim) * record.spu
    whole = {"switching": pam3mer.pam3_superpose(record, victim, neighbours, 0, count, quantised=True),
             "quiet": pam3mer.pam3_superpose(record, victim, None, 0, count, quantised=True)}
    volts = {"switching": pam3mer.pam3_superpose(record, victim, neighbours, 0, count),
             "quiet": pam3mer.pam3_superpose(record, victim, None, 0, count)}
    parts = {s: [] for s in range(statistics.SLICER_COUNT)}
    for slicer, *values in pam3eye.sampled_values(section, plan, record.ui, victim, neighbours, chunk=200):
        parts[slicer].append(values)

    # the first symbol decided is the one after the lead of an edge's length
    low = section.length // section.spu + 4
    checked = 0
    for s, chunks in parts.items():
        symbols, quiet, switching = (np.concatenate(column) for column in zip(*chunks))
        rows = np.arange(low, len(victim))
        rows = rows[(rows - plan.first_bit[0]) % 2 == s // 2][:len(symbols)]
        at = (rows[:, None] * record.ui + plan.delay(s)[None, :]) / record.ui * record.spu
        assert np.array_equal(symbols, victim[rows])
        for name, found in (("switching", switching), ("quiet", quiet)):
            # chunked and whole sums of the same quanta agree exactly, up to the rounding of the
            # step between two samples; the quanta stay within the edges' rounding of the volts
            assert found.dtype == np.int64
            assert np.abs(found - np.interp(at, np.arange(count), whole[name])).max() <= 0.5 + 1e-6
            assert np.allclose(found * statistics.QUANTUM, np.interp(at, np.arange(count), volts[name]), atol=5e-6)
        checked += len(rows)
    assert checked > 700


def test_fixture_eye_is_inside_its_sampled_eye(capsys):
    record = Characterisation.from_json(CASES / "pam3_plant_tt.json")
    codes = pam3eye.reference_codes(record)
    eye = pam3eye.estimate(record, codes, symbols=1 << 16)
    assert np.all((eye.widths > 0) & (eye.widths < eye.noiseless_widths))
    assert np.all((eye.heights > 0) & (eye.heights < eye.noiseless_height))
    pam3eye.report(eye)
    printed = capsys.readouterr().out.splitlines()
    figures = {text.split(" = ")[0]: float(text.split(" = ")[1]) for text in printed if not text.startswith("#")}
    assert figures == {"eye_width_ui": pytest.approx(eye.width_ui, abs=1e-4),
                       "estimate_eye_height_mv": pytest.approx(eye.height * 1e3, abs=0.01),
                       "crosstalk_penalty_mv": pytest.approx(eye.penalty * 1e3, abs=0.01)}
    for index, text in enumerate(printed):
        if not text.startswith("#"):
            assert "estimate at 1e-12 with 3 mV rms input noise and 1 ps rms WCK jitter" in printed[index - 1]


def test_record_without_pam3_or_with_bad_codes_fails(tmp_path):
    nrz = Characterisation.from_json(CASES / "plant_tt.json")
    with pytest.raises(ValueError, match="PAM3"):
        pam3eye.estimate(nrz, CENTRED, symbols=SYMBOLS)
    with pytest.raises(SystemExit):
        pam3eye.main([str(CASES / "plant_tt.json")])
    with pytest.raises(ValueError):
        pam3eye.estimate(ideal(), ((64, 10, 30, 10), 64), symbols=SYMBOLS)
    with pytest.raises(ValueError):
        pam3eye.estimate(ideal(), ((30, 10, 30, 10), 128), symbols=SYMBOLS)
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "pam3_plant_tt.json").read_text().replace('"edges": {"001"', '"edges": {"003"'))
    with pytest.raises(ValueError):
        pam3eye.main([str(garbled)])


def test_bench_prints_the_estimate_after_training(monkeypatch, tmp_path, capsys):
    from dilinkscan import pam3lane

    for name, value in dict(CORNER="tt", PROCESS="tt", VDD="0.7", TEMP="25", VDDQ="0.7", RSCALE="1", CSCALE="1",
                            WIRE="1", HEADER="h", NETLIST="n", DIR=str(tmp_path)).items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
    record = Characterisation.from_json(CASES / "pam3_plant_tt.json")
    record.extra["cpu_seconds"] = {}
    thresholds, delay = pam3eye.reference_codes(record)
    trained = SimpleNamespace(ready=True, cause=0, dly_code=delay, thr_codes=thresholds, tx_cycles=[])

    class Reached(Exception):
        pass

    def stop(*args):
        raise Reached

    estimate = pam3eye.estimate
    monkeypatch.setattr(pam3lane, "characterise_pam3", lambda *args: record)
    monkeypatch.setattr(pam3lane.logictrain, "train_pam3", lambda *args, **options: trained)
    monkeypatch.setattr(pam3lane.lane, "dac_end_codes", lambda *args, **options: 10)
    monkeypatch.setattr(pam3eye, "estimate", lambda record, codes: estimate(record, codes, symbols=1 << 15))
    monkeypatch.setattr(pam3lane, "tx_symbols", stop)
    with pytest.raises(Reached):
        pam3lane.main()
    printed = capsys.readouterr().out
    for name in ("eye_width_ui", "estimate_eye_height_mv", "crosstalk_penalty_mv"):
        assert f"\n{name} = " in printed
    assert (tmp_path / "pam3_bathtub.png").stat().st_size > 1000


def test_budget_takes_each_term_apart():
    sampled = pam3eye.sample(ideal(), CENTRED, symbols=SYMBOLS)
    rows = {name: (width, height) for name, width, height in pam3eye.budget(sampled)}
    full = 1 - 0.5 * RAMP_UI
    assert abs(rows["tails alone"][0] - full) * UI <= 1.5 * model.TIME_STEP
    assert rows["noise"][1] == pytest.approx(rows["tails alone"][1] - 42.2e-3, abs=1.5e-3)
    assert (rows["tails alone"][0] - rows["jitter"][0]) * UI == pytest.approx(14.06e-12, rel=0.05)
    assert rows["noise and jitter, neighbours quiet"] == rows["noise and jitter"]
    # 3 mV on a ramp of 16 mV/ps is 0.19 ps, which costs 2.6 ps alone and next to nothing beside the jitter
    assert (rows["tails alone"][0] - rows["noise"][0]) * UI == pytest.approx(2.6e-12, abs=1.2e-12)
    assert rows["noise and jitter"][0] * UI == pytest.approx(rows["jitter"][0] * UI, abs=1.2e-12)
    with pytest.raises(ValueError, match="reaches past"):
        pam3eye.read_eye(sampled, jitter=2e-12)


def test_step_settling_known_answers():
    # straight ramps end 0.2 UI after their 50 % point, and the linear fixture's steps all share one shape
    for shares in pam3eye.step_settling(ideal().pam3).values():
        assert shares == pytest.approx([1.0, 1.0, 1.0])
    fixture = pam3eye.step_settling(Characterisation.from_json(CASES / "pam3_plant_tt.json").pam3)
    assert list(fixture) == [(ternary.LOW, ternary.HIGH), (ternary.MID, ternary.HIGH), (ternary.LOW, ternary.MID)]
    for shares in fixture.values():
        assert shares == pytest.approx([0.930, 0.988, 0.996], abs=0.002)
    # a fifth of each step creeping over 20 UI: the 50 % point is 0.25 UI after the launch
    for shares in pam3eye.step_settling(ideal(creep=0.2).pam3).values():
        assert shares == pytest.approx([0.8 + 0.2 * 4.25 / 20, 0.8 + 0.2 * 12.25 / 20, 1.0], abs=1e-6)
    section = ideal().pam3
    with pytest.raises(ValueError, match="reach past"):
        pam3eye.step_settling(section, spans=(4, 40))


def test_symmetric_slicers_read_equal_heights():
    # Every level of the ideal eye sits on a bin edge, where the last bit of a sum once chose the bin
    quiet = pam3eye.estimate(ideal(), CENTRED, symbols=SYMBOLS)
    assert np.ptp(quiet.heights) <= 0.1e-3
    # The upper and lower eye of one phase share the mid symbols and see the neighbours alike
    coupled = pam3eye.estimate(ideal(aggressor=0.01), CENTRED, symbols=SYMBOLS)
    assert abs(coupled.heights[0] - coupled.heights[1]) <= 0.1e-3
    assert abs(coupled.heights[2] - coupled.heights[3]) <= 0.1e-3


def test_one_sample_across_a_bin_edge_moves_no_height_by_1_mv():
    sampled = pam3eye.sample(ideal(aggressor=0.01), CENTRED, symbols=SYMBOLS)
    found = pam3eye.read_eye(sampled)
    counts = sampled.switching.counts
    centre = sampled.centre
    checked = 0
    for slicer in range(statistics.SLICER_COUNT):
        for level, side in ((1, -1), (0, 1)):
            # the sample of this class nearest the threshold, moved one bin either way
            occupied = np.flatnonzero(counts[centre, slicer, level])
            k = occupied[0] if side < 0 else occupied[-1]
            for step in (side, -side):
                moved = replace(sampled, switching=statistics.Histograms(sampled.switching.grid, counts.shape[0]))
                moved.switching.counts = counts.copy()
                moved.switching.counts[centre, slicer, level, k] -= 1
                moved.switching.counts[centre, slicer, level, k + step] += 1
                heights = pam3eye.read_eye(moved).heights
                assert np.abs(heights - found.heights).max() <= 1e-3
                checked += 1
    assert checked == 16
