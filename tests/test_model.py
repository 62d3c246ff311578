from dataclasses import replace

import numpy as np
import pytest

from dilinkscan import characterise, mer, model, spice, statistics
from dilinkscan.lanedeck import UI

SPU = 20
SWING = 0.4
DELAY_UI = 3.0
RAMP_UI = 0.2


def ideal(aggressor=0.0):
    """Straight-ramp edges with no ISI past one UI, centred eye at delay code 64, thresholds at code 32."""
    u = np.arange(32 * SPU) / SPU
    ramp = np.clip((u - DELAY_UI) / RAMP_UI, 0.0, 1.0)
    victim = mer.VictimEdges(level=0.7, rise_00=SWING * ramp, rise_10=SWING * ramp, fall_11=-SWING * ramp,
                             fall_01=-SWING * ramp, residual_rms=0.0, spu=SPU)
    bump = aggressor * np.exp(-((u - DELAY_UI - 0.6) / 0.15) ** 2)
    aggressors = mer.AggressorEdges(rise=[bump, bump], fall=[-bump, -bump], level=0.7, residual_rms=0.0, spu=SPU)
    even = (DELAY_UI + RAMP_UI / 2 + 0.5 - 2) * UI + (np.arange(128) - 64) * 0.1e-12
    return characterise.Characterisation(
        corner="tt", vdd=0.7, vddq=0.7, ui=UI, spu=SPU, victim=victim, aggressors=aggressors,
        offsets=np.zeros(4), sampling_delay=np.zeros(4), dac_map=0.5 + (np.arange(64) - 32) * 5e-3,
        dac_settle_tau=1e-9, even_instant=even, odd_instant=even + UI, delay_settle=1e-9, source="test")


CODES = ((32, 32, 32, 32), 64)


def synthetic_superposition(seed):
    """The synthetic corner's superposition at three instants, with a victim and a neighbour that start idle high."""
    c = characterise.synthetic()
    plan = model.sampling_plan(c, 53, np.array([-3e-12, 0.0, 4e-12]))
    generator = np.random.default_rng(seed)
    bits = np.concatenate([np.ones(60, np.int8), generator.integers(0, 2, 600).astype(np.int8)])
    neighbour = np.concatenate([np.ones(60, np.int8), generator.integers(0, 2, 600).astype(np.int8)])
    return c, plan, model.Superposition(c, plan), bits, neighbour


def test_superposition_matches_the_mer_waveform():
    c, plan, superposition, bits, neighbour = synthetic_superposition(4)
    victim = model.balanced([c.victim.rise_00, c.victim.rise_10], [c.victim.fall_11, c.victim.fall_01])
    edges = mer.VictimEdges(c.victim.level, *victim, residual_rms=0.0, spu=c.spu)
    crosstalk = model.balanced([c.aggressors.rise[1]], [c.aggressors.fall[1]])
    aggressors = mer.AggressorEdges([crosstalk[0], crosstalk[0]], [crosstalk[1], crosstalk[1]], 0.7, 0.0, c.spu)
    quiet = np.ones_like(bits)
    wave = mer.superpose(edges, bits, aggressors, [quiet, neighbour], c.spu, 0, len(bits) * c.spu)
    checked = 0
    for alone, shared, s, sent in superposition.run(bits, [None, neighbour]):
        decided, phase = superposition.decided_bits(len(bits))
        rows = decided[(2 * phase + 1 - bits[decided - 1]) == s][:len(sent)]
        at = (rows[:, None] * c.ui + plan.delay(s)[None, :]) / c.ui * c.spu
        expected = np.interp(at, np.arange(len(wave)), wave)
        assert np.allclose(alone + shared, expected, atol=2e-6)
        assert np.array_equal(sent, bits[rows])
        checked += len(rows)
    assert checked > 500


def integer_sum(edges, table, codes, rows):
    """Each tap's whole quanta added in int64, oldest tap first, and the finals of what came before."""
    values = table.values.astype(np.int64)
    total = np.zeros((len(rows), values.shape[2]), dtype=np.int64)
    for k in range(table.high - 1, table.low - 1, -1):
        total += values[k - table.low, np.where(rows - k >= 0, codes[np.maximum(rows - k, 0)], -1)]
    finals = np.concatenate([[0], np.cumsum(np.where(codes >= 0, edges.finals[np.maximum(codes, 0)], 0))])
    return total + finals[np.clip(rows - table.high + 1, 0, len(codes))][:, None]


def test_superposition_sums_whole_quanta_in_any_order():
    c, plan, superposition, bits, neighbour = synthetic_superposition(7)
    victim_codes, neighbour_codes = mer.victim_codes(bits), mer.aggressor_codes(neighbour)
    quanta = superposition.run_quanta(bits, [neighbour, None])
    volts = superposition.run(bits, [neighbour, None])
    checked = 0
    for (alone, shared, s, sent), (alone_volts, shared_volts, _, _) in zip(quanta, volts):
        assert alone.dtype == shared.dtype == np.int64
        decided, phase = superposition.decided_bits(len(bits))
        rows = decided[(2 * phase + 1 - bits[decided - 1]) == s][:len(sent)]
        expected = integer_sum(superposition.victim, superposition.victim_table[s], victim_codes, rows)
        assert np.array_equal(alone, expected + superposition.level)
        expected = integer_sum(superposition.neighbours[0], superposition.neighbour_table[s][0], neighbour_codes, rows)
        assert np.array_equal(shared, expected)
        assert np.array_equal(alone_volts, alone * statistics.QUANTUM)
        assert np.array_equal(shared_volts, shared * statistics.QUANTUM)
        checked += len(rows)
    assert checked > 500


def test_balanced_edges_share_one_swing_and_keep_their_start():
    rises = [np.linspace(0, 0.401, 100), np.linspace(0, 0.399, 100)]
    falls = [-np.linspace(0, 0.402, 100)]
    edges = model.balanced(rises, falls)
    assert edges[0][-1] == edges[1][-1] == pytest.approx(0.402 / 3 + 0.8 / 3)
    assert edges[2][-1] == pytest.approx(-edges[0][-1])
    assert np.array_equal(edges[0][:50], rises[0][:50])


def test_ideal_eye_width_is_one_ui_and_jitter_costs_14_ps():
    c = ideal()
    clean = model.byte_eye(c, CODES, True, bits=4096, noise=0.0, jitter=0.0)
    for line in clean.lines:
        assert np.all(np.abs(line.noiseless_widths - UI) <= model.TIME_STEP)
        assert np.array_equal(line.widths, line.noiseless_widths)
        assert line.height == pytest.approx(SWING, abs=1e-3)
    jittered = model.byte_eye(c, CODES, True, bits=4096, noise=0.0, jitter=1e-12)
    for before, after in zip(clean.lines, jittered.lines):
        assert np.allclose(before.widths - after.widths, 14.06e-12, rtol=0.02)


def test_noise_alone_takes_21_mv_from_each_side_of_the_ideal_eye():
    eye = model.byte_eye(ideal(), CODES, False, bits=4096, noise=3e-3, jitter=0.0)
    for line in eye.lines:
        assert (SWING - line.height) / 2 == pytest.approx(21.1e-3, rel=0.02)


def test_threshold_off_centre_narrows_the_eye():
    c = ideal()
    centred = model.byte_eye(c, CODES, False, bits=4096, noise=0.0, jitter=0.0).lines[0].widths
    # 20 codes of 5 mV up is a quarter of the swing, so rises cross late and falls early. A bit
    # after a 1 lies between two falls and keeps its width; one after a 0 loses 0.1 UI.
    high = model.byte_eye(c, ((52, 52, 52, 52), 64), False, bits=4096, noise=0.0, jitter=0.0).lines[0].widths
    assert np.allclose(centred - high, [0.0, 0.1 * UI, 0.0, 0.1 * UI], atol=model.TIME_STEP)


def test_zero_coupling_gives_zero_penalty():
    eye = model.byte_eye(ideal(aggressor=0.0), CODES, True, bits=4096)
    assert all(line.penalty == 0.0 for line in eye.lines)
    coupled = model.byte_eye(ideal(aggressor=0.03), CODES, True, bits=4096)
    # 30 mV from each neighbour at the centre lowers the ones and raises the zeros, and DQ0 has one
    assert coupled.worst("penalty").penalty == pytest.approx(0.12, abs=0.005)
    assert coupled.lines[0].penalty == pytest.approx(0.06, abs=0.005)


def test_synthetic_corner_trains_and_opens():
    c = characterise.synthetic()
    codes, result = model.train_codes(c)
    assert result.state == "READY"
    eye = model.byte_eye(c, codes, True, bits=1 << 15)
    assert len(eye.lines) == 9 and eye.bits > 9 * (1 << 15) * 0.9
    for line in eye.lines:
        assert 0.0 < line.width <= line.noiseless_widths.min()
        assert 0.0 < line.height < line.noiseless_height
    assert len(model.byte_eye(c, codes, False, bits=1 << 15).lines) == 8


def line(name, height, quiet, width):
    return model.LineEye(line=name, height=height, quiet_height=quiet, noiseless_height=0.2,
                         widths=np.full(4, width), noiseless_widths=np.full(4, width), bathtub=None)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_line_in_either_order(order):
    lines = [line("DQ0", 0.10, 0.11, 30e-12), line("DQ1", 0.08, 0.12, 35e-12), line("DQ2", 0.09, 0.095, 25e-12)]
    eye = model.ByteEye(lines=lines[::order], bits=0, ui=UI)
    assert eye.worst("height").line == "DQ1"
    assert eye.worst("width").line == "DQ2"
    assert eye.worst("penalty").line == "DQ1"


def test_worst_slicer_sets_the_line_width():
    assert line("DQ0", 0.1, 0.1, 30e-12).width == 30e-12
    eye = model.LineEye("DQ0", 0.1, 0.1, 0.2, np.array([31e-12, 29e-12, 33e-12, 30e-12]), np.zeros(4), None)
    assert eye.width == 29e-12
    reverse = model.LineEye("DQ0", 0.1, 0.1, 0.2, np.array([30e-12, 33e-12, 29e-12, 31e-12]), np.zeros(4), None)
    assert reverse.width == 29e-12


def test_clocks_on_one_parity_fail():
    c = ideal()
    with pytest.raises(ValueError, match="parity"):
        model.sampling_plan(replace(c, odd_instant=c.even_instant + 1.9 * UI, extra={}), 64, np.zeros(3))


def test_line_not_starting_idle_or_unequal_neighbour_fails():
    c = ideal()
    superposition = model.Superposition(c, model.sampling_plan(c, 64, np.zeros(3)))
    bits = np.ones(400, dtype=np.int8)
    with pytest.raises(ValueError, match="idle high"):
        next(superposition.run(np.concatenate([[0], bits[1:]]), [None, None]))
    with pytest.raises(ValueError, match="neighbour"):
        next(superposition.run(bits, [bits[:300], None]))


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        model.byte_eye(ideal(), ((64, 32, 32, 32), 64), True, bits=4096)
    with pytest.raises(ValueError):
        model.byte_eye(ideal(), ((32, 32, 32, 32), 128), True, bits=4096)


def test_bench_without_its_corner_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        model.main()


def test_garbled_characterisation_fails(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"corner": "tt", "spu": 20}')
    with pytest.raises(ValueError):
        characterise.Characterisation.from_json(path)


def test_report_prints_each_figure_after_its_estimate(capsys):
    lines = [line("DQ0", 0.10, 0.11, 30e-12), line("DQ1", 0.08, 0.12, 35e-12)]
    model.report(model.ByteEye(lines=lines, bits=10, ui=UI), "_dbi_off", "bus inversion off")
    printed = capsys.readouterr().out.splitlines()
    figures = {text.split(" = ")[0]: float(text.split(" = ")[1]) for text in printed if not text.startswith("#")}
    assert figures == {"eye_height_dbi_off_mv": pytest.approx(80.0), "eye_width_dbi_off_ui": pytest.approx(0.48),
                       "crosstalk_penalty_dbi_off_mv": pytest.approx(40.0)}
    for index, text in enumerate(printed):
        if not text.startswith("#"):
            assert "estimate at 1e-12 with 3 mV rms input noise and 1 ps rms WCK jitter" in printed[index - 1]


def test_failed_training_reports_no_eye(monkeypatch, tmp_path, capsys):
    for name, value in dict(CORNER="tt", PROCESS="tt", VDD="0.7", TEMP="25", VDDQ="0.7", RSCALE="1", CSCALE="1",
                            WIRE="1", HEADER="header", NETLIST="cells", DIR=str(tmp_path)).items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
    # an eye closed by a swing of a few millivolts
    closed = ideal()
    victim = replace(closed.victim, **{name: 0.01 * getattr(closed.victim, name)
                                       for name in ("rise_00", "rise_10", "fall_11", "fall_01")})
    monkeypatch.setattr(characterise, "characterise", lambda corner, folder: replace(closed, victim=victim))
    assert model.main() == 0
    printed = capsys.readouterr().out
    assert "eye_width_ui = 0\n" in printed and "eye_width_dbi_off_ui = 0\n" in printed
    assert "crosstalk_penalty_mv" not in printed
