import numpy as np
import pytest

from dilinkscan import lane, mer, plots, sbr
from dilinkscan.lanedeck import METERS, UI, Stimulus, Timing, meter_name
from dilinkscan.prbs import prbs

SPU = lane.SPU
VDD = 0.7
SWING = 0.42
CORNER = {"vdd": VDD, "vddq": VDD}
SLOW, FAST = 0.9, 0.5


def step(tau_ui, delay_ui=1.0):
    t = np.arange(lane.EDGE_UI * SPU) / SPU
    return SWING * (1 - np.exp(-np.clip(t - delay_ui, 0, None) / tau_ui))


def crosstalk(height):
    t = np.arange(lane.EDGE_UI * SPU) / SPU
    return height * np.exp(-((t - 2.0) / 0.4) ** 2)


def edges(rise_tau, fall_tau):
    """Pattern-independent edges; the channel is linear when both time constants match."""
    rise, fall = step(rise_tau), -step(fall_tau)
    victim = mer.VictimEdges(level=VDD, rise_00=rise, rise_10=rise, fall_11=fall, fall_01=fall,
                             residual_rms=0.0, spu=SPU)
    aggressors = mer.AggressorEdges(rise=[crosstalk(0.004), crosstalk(0.006)],
                                    fall=[crosstalk(-0.004), crosstalk(-0.006)], level=VDD, residual_rms=0.0, spu=SPU)
    return victim, aggressors


def lane_run(first_bit=1):
    count = lane.LANE_BITS
    victim = lane.idle_then(np.tile(prbs(7, 127), 2), count, idle=lane.IDLE_BITS)
    victim[:lane.IDLE_BITS] = first_bit
    aggressors = (lane.idle_then(prbs(9, count), count), lane.idle_then(prbs(11, count), count))
    return Stimulus(victim=victim, aggressors=aggressors, bits=count)


def bit_centres(victim, count):
    """Sample index of each bit half a UI after the rise's half point."""
    return lane.main_cursor_delay(victim) + (np.arange(count) + 0.5) * SPU


# pulse responses

def test_pulse_is_the_rise_after_00_then_the_fall_after_01():
    victim, _ = edges(SLOW, FAST)
    victim.rise_10 = 2 * victim.rise_00
    victim.fall_11 = 2 * victim.fall_01
    pulse = sbr.victim_pulse(victim)
    assert len(pulse) == len(victim.rise_00) + SPU
    np.testing.assert_allclose(pulse[:SPU], victim.rise_00[:SPU])
    np.testing.assert_allclose(pulse[SPU:], np.append(victim.rise_00[SPU:], [victim.rise_00[-1]] * SPU)
                               + victim.fall_01)


def test_linear_pulse_is_the_step_less_the_step_a_ui_later():
    rise = step(SLOW)
    pulse = sbr.pulse(rise, -rise, SPU)
    assert pulse[-1] == pytest.approx(0.0, abs=1e-15)
    assert pulse.max() == pytest.approx(np.max(rise[SPU:] - rise[:-SPU]))


# linear and asymmetric channels

@pytest.mark.parametrize("first_bit", [1, 0])
def test_sbr_is_mer_on_a_linear_channel(first_bit):
    victim, aggressors = edges(SLOW, SLOW)
    run = lane_run(first_bit)
    count = run.bits * SPU
    expected = mer.superpose(victim, run.victim, aggressors, list(run.aggressors), SPU, 0, count)
    found = sbr.superpose(victim, run.victim, aggressors, list(run.aggressors), SPU, 0, count)
    np.testing.assert_allclose(found, expected, rtol=0, atol=1e-12)


@pytest.mark.parametrize("rise_tau, fall_tau, sign", [(SLOW, FAST, -1), (FAST, SLOW, 1)])
def test_sbr_departs_after_a_run_of_ones(rise_tau, fall_tau, sign):
    # The pulses of a run of ones overlap where the slow edge lags the fast one, so a slow pull-up
    # reads the end of the run low and a slow pull-down reads it high.
    victim, aggressors = edges(rise_tau, fall_tau)
    run = lane_run()
    count = run.bits * SPU
    grid = np.arange(count, dtype=float)
    bits = np.arange(lane.IDLE_BITS + 4, run.bits - 8)
    instants = bit_centres(victim, run.bits)[bits]
    transistors = np.interp(instants, grid, mer.superpose(victim, run.victim, aggressors, list(run.aggressors),
                                                          SPU, 0, count))
    linear = np.interp(instants, grid, sbr.superpose(victim, run.victim, aggressors, list(run.aggressors),
                                                     SPU, 0, count))
    errors = linear - transistors
    worst = sbr.worst_bit(errors)
    assert sbr.pattern(run.victim, bits[worst]) == "111->1"
    assert np.sign(errors[worst]) == sign
    assert abs(errors[worst]) > 0.1 * SWING
    isolated = [i for i, bit in enumerate(bits)
                if sbr.pattern(run.victim, bit) == "000->1" and run.victim[bit + 1] == 0]
    assert isolated and np.max(np.abs(errors[isolated])) < 0.1 * abs(errors[worst])


# the worst bit and its pattern

@pytest.mark.parametrize("errors, expected", [([0.003, -0.005], 1), ([-0.005, 0.003], 0),
                                              ([0.002, 0.004, -0.001], 1), ([0.004, 0.002, -0.001], 0)])
def test_worst_bit_is_the_largest_in_size(errors, expected):
    assert sbr.worst_bit(errors) == expected


def test_pattern_reads_the_three_bits_before():
    assert sbr.pattern([1, 1, 0, 1, 0], 3) == "110->1"
    assert sbr.pattern([1, 1, 0, 1, 0], 4) == "101->0"


@pytest.mark.parametrize("errors", [[], [0.001, np.nan], [[0.001, 0.002]]])
def test_worst_bit_refuses_garbled_errors(errors):
    with pytest.raises(ValueError):
        sbr.worst_bit(errors)


def test_pattern_refuses_a_bit_without_three_before():
    with pytest.raises(ValueError):
        sbr.pattern([1, 0, 1, 1], 2)


def test_superpose_refuses_garbled_input():
    victim, aggressors = edges(SLOW, FAST)
    run = lane_run()
    count = run.bits * SPU
    neighbours = list(run.aggressors)
    with pytest.raises(ValueError):
        sbr.superpose(victim, np.where(run.victim, 2, 0), aggressors, neighbours, SPU, 0, count)
    with pytest.raises(ValueError):
        sbr.superpose(victim, run.victim, aggressors, neighbours[:1], SPU, 0, count)
    with pytest.raises(ValueError):
        sbr.superpose(victim, run.victim[:20], aggressors, neighbours, SPU, 0, count)
    with pytest.raises(ValueError):
        sbr.superpose(victim, run.victim, aggressors, neighbours, SPU // 5, 0, count)
    victim.fall_01 = victim.fall_01[:-1]
    with pytest.raises(ValueError):
        sbr.superpose(victim, run.victim, aggressors, neighbours, SPU, 0, count)
    victim.fall_01 = np.full(len(victim.rise_00), np.nan)
    with pytest.raises(ValueError):
        sbr.superpose(victim, run.victim, aggressors, neighbours, SPU, 0, count)


# the lane's figures

def synthetic_lane(victim, aggressors):
    """A lane whose v(inp) is the MER waveform and whose slicers decide every bit right at their clocks."""
    timing = Timing()
    run = lane_run()
    model = lane.model_waveform(victim, aggressors, run)
    t = np.arange(0.0, timing.launch(run.bits) + 8 * UI, 0.25e-12)
    inp = np.interp(t, timing.launch(0) + np.arange(len(model)) * UI / SPU, model)
    wave = {"time": t, "v(inp)": inp, "i(vdd_ip)": np.full_like(t, -1e-3), "i(vddq_ip)": np.full_like(t, -1e-3)}
    wave.update({f"i({meter_name(block, rail)})": np.full_like(t, 0.2e-3) for block, rail in METERS})
    threshold = VDD - SWING / 2
    for phase, name, output in ((0, "e", "even"), (1, "o", "odd")):
        clocks = (timing.launch(0) + lane.main_cursor_delay(victim) / SPU * UI + (phase + 0.5) * UI
                  + 2 * UI * np.arange(run.bits // 2 + 2))
        wave[f"v(clk_{name})"] = np.where(np.mod(t - clocks[0], 2 * UI) < UI, VDD, 0.0)
        decided = np.resize(run.victim[phase::2], len(clocks))
        latest = np.clip(np.searchsorted(clocks + 30e-12, t) - 1, 0, None)
        wave[f"v(d_{output})"] = np.where(decided[latest], VDD, 0.0)
    for name in lane.SLICERS:
        wave[f"v(ref_{name})"] = np.full_like(t, threshold)
    return wave, run, timing


def lane_figures(rise_tau, fall_tau, plot=None):
    victim, aggressors = edges(rise_tau, fall_tau)
    wave, run, timing = synthetic_lane(victim, aggressors)
    return lane.measure_lane(CORNER, wave, run, timing, victim, aggressors, np.zeros(4), np.zeros(4), plot=plot)


def test_lane_sbr_matches_the_model_on_a_linear_channel():
    figures = lane_figures(SLOW, SLOW)
    assert figures["bit_errors"] == 0
    assert figures["sbr_eye_height_mv"] == pytest.approx(figures["model_eye_height_mv"], abs=1e-6)
    assert figures["sbr_worst_error_mv"] == pytest.approx(figures["model_worst_error_mv"], abs=1e-6)


def test_lane_sbr_departs_on_a_slow_pull_up(capsys, tmp_path):
    figures = lane_figures(SLOW, FAST, plot=("synthetic lane", tmp_path / "lane_eye.png"))
    printed = capsys.readouterr().out
    assert figures["bit_errors"] == 0
    assert figures["model_worst_error_mv"] < 1.0
    assert figures["sbr_worst_error_mv"] > 0.1 * SWING * 1e3
    assert "departs most on 111->1" in printed and ": -" in printed
    assert figures["sbr_error_pct"] == pytest.approx(abs(figures["sbr_eye_height_mv"] - figures["eye_height_mv"])
                                                     / figures["eye_height_mv"] * 100)
    picture = tmp_path / "sbr_departure.png"
    assert picture.is_file() and 1000 < picture.stat().st_size < 100_000


def test_departure_plot_refuses_a_missing_folder(tmp_path):
    values = np.linspace(0.3, 0.6, 40)
    with pytest.raises(FileNotFoundError):
        plots.sbr_departure(np.arange(40), np.ones(40, dtype=int), values, values, values, 20, "plot",
                            tmp_path / "missing" / "sbr_departure.png")
