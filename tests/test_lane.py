from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from dilinkscan import characterise, lane, mer, training
from dilinkscan.lanedeck import METERS, UI, Stimulus, Timing, meter_name
from dilinkscan.plant import Plant
from dilinkscan.prbs import prbs

SPU = lane.SPU
VDD = 0.7
CORNER = {"vdd": VDD, "vddq": VDD}
DELAYS = np.array([2e-12, 2e-12, 3e-12, 3e-12])
OFFSETS = np.zeros(4)

# current into each block's meter (A); vdd adds up to the 1 mA of i(vdd_ip), vddq to its 2 mA
BLOCK_CURRENTS = {("serialiser", "vdd"): 0.1e-3, ("driver", "vdd"): 0.2e-3, ("driver", "vddq"): 0.9e-3,
                  ("termination", "vdd"): 0.05e-3, ("termination", "vddq"): 0.8e-3, ("receiver", "vdd"): 0.25e-3,
                  ("receiver", "vddq"): 0.1e-3, ("clocking", "vdd"): 0.4e-3, ("clocking", "vddq"): 0.2e-3}


def linear_edges():
    """A first-order channel: every rising edge is the same step, every falling edge its negative."""
    t = np.arange(lane.EDGE_UI * SPU) / SPU
    step = 0.42 * (1 - np.exp(-np.clip(t - 1.0, 0, None) / 0.6))
    victim = mer.VictimEdges(level=0.7, rise_00=step, rise_10=step, fall_11=-step, fall_01=-step,
                             residual_rms=0.0, spu=SPU)
    crosstalk = 0.004 * np.exp(-((t - 2.0) / 0.4) ** 2)
    aggressors = mer.AggressorEdges(rise=[crosstalk, crosstalk], fall=[-crosstalk, -crosstalk],
                                    level=0.7, residual_rms=0.0, spu=SPU)
    return victim, aggressors


def stimulus():
    count = lane.LANE_BITS
    victim = lane.idle_then(np.tile(prbs(7, 127), 2), count)
    aggressors = (lane.idle_then(prbs(9, count), count), lane.idle_then(prbs(11, count), count))
    return Stimulus(victim=victim, aggressors=aggressors, bits=count)


def synthetic_lane(flip=None, swap=False):
    """Waveforms of a lane whose slicers decide exactly at their instants, with known supply currents."""
    timing = Timing()
    victim, aggressors = linear_edges()
    run = stimulus()
    model = lane.model_waveform(victim, aggressors, run)
    step = 0.25e-12
    t = np.arange(0.0, timing.launch(run.bits) + 8 * UI, step)
    grid = timing.launch(0) + np.arange(len(model)) * UI / SPU
    inp = np.interp(t, grid, model, left=model[0], right=model[-1])

    cursor = lane.main_cursor_delay(victim) / SPU * UI
    first = timing.launch(0) + cursor + 0.5 * UI
    wave = {"time": t, "v(inp)": inp, "i(vdd_ip)": np.full_like(t, -1e-3), "i(vddq_ip)": np.full_like(t, -2e-3)}
    for (block, rail), current in BLOCK_CURRENTS.items():
        wave[f"i({meter_name(block, rail)})"] = np.full_like(t, current)
    clock_edges = [first + phase * UI - DELAYS[2 * phase] + 2 * UI * np.arange(run.bits // 2 + 2) for phase in (0, 1)]
    values = [np.interp(edges + DELAYS[2 * phase], t, inp) for phase, edges in enumerate(clock_edges)]
    if swap:
        # each even decision carries the odd bit after it and the odd decision the even bit before
        values = values[::-1]
    for phase, name in ((0, "e"), (1, "o")):
        wave[f"v(clk_{name})"] = np.where(((t - clock_edges[phase][0]) % (2 * UI)) < UI, VDD, 0.0)
        decisions = np.zeros_like(t)
        for index, (edge, value) in enumerate(zip(clock_edges[phase], values[phase])):
            decision = value > 0.49
            if flip is not None and index == flip and phase == 0:
                decision = not decision
            decisions[t >= edge + 30e-12] = VDD if decision else 0.0
        wave["v(d_even)" if phase == 0 else "v(d_odd)"] = decisions
    for name in lane.SLICERS:
        wave[f"v(ref_{name})"] = np.full_like(t, 0.49)
    return wave, run, timing, victim, aggressors


def measure(**kwargs):
    wave, run, timing, victim, aggressors = synthetic_lane(**kwargs)
    return lane.measure_lane(CORNER, wave, run, timing, victim, aggressors, OFFSETS, DELAYS)


def expected_eye(wave, run, timing, victim):
    """Eye after the DFE straight from its definition, at the synthetic slicers' own instants."""
    cursor = lane.main_cursor_delay(victim) / SPU * UI
    offset = lane.IDLE_BITS + lane.SETTLE_BITS
    bits = offset + np.arange(lane.COMPARED_BITS)
    instants = timing.launch(bits) + cursor + 0.5 * UI
    values = np.interp(instants, wave["time"], wave["v(inp)"])
    sent, previous = run.victim[bits], run.victim[bits - 1]
    return min(values[(sent == 1) & (previous == p)].min() - values[(sent == 0) & (previous == p)].max()
               for p in (0, 1))


def test_clean_lane_has_no_errors_and_the_model_agrees():
    wave, run, timing, victim, aggressors = synthetic_lane()
    figures = lane.measure_lane(CORNER, wave, run, timing, victim, aggressors, OFFSETS, DELAYS)
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] == lane.COMPARED_BITS
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["eye_height_mv"] == pytest.approx(expected_eye(wave, run, timing, victim) * 1e3, abs=0.5)


def test_energy_counts_both_rails():
    # 0.7 V at 1 mA and 0.7 V at 2 mA over one UI a bit
    assert measure()["energy_pj_per_bit"] == pytest.approx(2.1e-3 * UI * 1e12, rel=1e-3)


def test_energy_by_block_adds_up_with_the_right_sign():
    figures = measure()
    assert set(BLOCK_CURRENTS) == set(METERS)
    # driver: 0.7 V at 0.2 mA and 0.7 V at 0.9 mA; serialiser 0.7 V at 0.1 mA
    assert figures["energy_driver_pj_per_bit"] == pytest.approx(1.1e-3 * VDD * UI * 1e12, rel=1e-3)
    assert figures["energy_serialiser_pj_per_bit"] == pytest.approx(0.1e-3 * VDD * UI * 1e12, rel=1e-3)
    together = sum(figures[f"energy_{block}_pj_per_bit"] for block in ("serialiser", "driver", "termination",
                                                                      "receiver", "clocking"))
    assert together == pytest.approx(figures["energy_pj_per_bit"], rel=1e-3)


def test_margin_is_half_the_eye_at_centred_thresholds():
    figures = measure()
    assert figures["decision_margin_mv"] <= figures["eye_height_mv"] / 2 + 1e-6
    assert figures["decision_margin_mv"] > 0.3 * figures["eye_height_mv"]


def test_one_wrong_decision_is_one_error():
    assert measure(flip=lane.IDLE_BITS // 2 + 20)["bit_errors"] == 1


def test_swapped_phases_fail():
    assert measure(swap=True)["bit_errors"] > 20


def test_phase_instants_take_the_nearest_period():
    centre = 300.0
    period = 2 * UI
    for offset in (-0.4 * period, 0.3 * period):
        instant = (centre + offset * SPU / UI) * UI / SPU + 7 * period
        assert lane.phase_instants(np.array([instant]), centre)[0] == pytest.approx(centre + offset * SPU / UI)


def test_main_cursor_delay_finds_the_half_point():
    victim, _ = linear_edges()
    half = np.argmax(victim.rise_00 >= 0.5 * victim.rise_00[-1])
    assert lane.main_cursor_delay(victim) == half
    assert SPU < half < 3 * SPU


def clock_run(even_gap, odd_gap, record):
    """Clocks of a lane deck whose edges miss the record's instants at code 40 by the given gaps."""
    timing = Timing()
    t = np.arange(0.0, 6e-9, 0.25e-12)
    delays = record.sampling_delay
    wave = {"time": t}
    for node, instant, delay, gap in (("v(clk_e)", record.even_instant[40], 0.5 * (delays[0] + delays[1]), even_gap),
                                      ("v(clk_o)", record.odd_instant[40], 0.5 * (delays[2] + delays[3]), odd_gap)):
        rise = timing.launch(0) + instant - delay + gap
        wave[node] = np.where(np.mod(t - rise, 2 * UI) < UI, VDD, 0.0)
    return wave, timing


@pytest.mark.parametrize("even_gap, odd_gap", [(1.3e-12, -0.4e-12), (0.2e-12, -2.6e-12)])
def test_clock_instant_error_is_the_worse_phase(even_gap, odd_gap):
    record = characterise.synthetic()
    wave, timing = clock_run(even_gap, odd_gap, record)
    error = lane.clock_instant_error(wave, CORNER, timing, record, 40)
    assert error == pytest.approx(max(abs(even_gap), abs(odd_gap)), abs=0.15e-12)


def test_clock_instant_error_sees_a_whole_code_off():
    record = characterise.synthetic()
    wave, timing = clock_run(0.0, 0.0, record)
    step = record.even_instant[41] - record.even_instant[40]
    assert lane.clock_instant_error(wave, CORNER, timing, record, 41) == pytest.approx(step, abs=0.15e-12)


def test_clock_instant_error_needs_the_clocks():
    record = characterise.synthetic()
    wave, timing = clock_run(0.0, 0.0, record)
    wave["v(clk_o)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        lane.clock_instant_error(wave, CORNER, timing, record, 40)


def wide_map(record, codes=0):
    """The synthetic record with a DAC step 1.25 times its own about code 32, moved down by `codes` old steps."""
    step = float(np.mean(np.diff(record.dac_map)))
    return replace(record, dac_map=record.dac_map[32] + 1.25 * (record.dac_map - record.dac_map[32]) - codes * step)


def reference_codes(record):
    return training.train(Plant(record), training.Settings(zq_bypass=False))


def test_dac_end_codes_known_answers(capsys):
    record = characterise.synthetic()
    # the e+ slicer's eye runs past code 63 with the synthetic map
    assert lane.dac_end_codes(record, reference_codes(record)) == 0

    # e+ open from 26 to 58 on the wider map, 5 codes from the top, and 3 with the map moved down
    wide = wide_map(record)
    found = reference_codes(wide)
    assert found.open_ranges["retrain"][0] == (26, 58)
    assert lane.dac_end_codes(wide, found) == 5
    assert "e+ 26-58" in capsys.readouterr().out
    assert lane.dac_end_codes(wide_map(record, 3), reference_codes(wide_map(record, 3))) == 3


def test_dac_end_codes_says_when_the_logic_differs(capsys):
    wide = wide_map(characterise.synthetic())
    found = reference_codes(wide)
    lane.dac_end_codes(wide, found)
    assert "as dq_logic does" in capsys.readouterr().out
    other = SimpleNamespace(thr_codes=(found.thr_codes[0] + 1,) + found.thr_codes[1:], dly_code=found.dly_code)
    lane.dac_end_codes(wide, other)
    assert "differs from dq_logic's codes" in capsys.readouterr().out


def test_dac_end_codes_fails_without_an_open_eye():
    record = characterise.synthetic()
    shut = replace(record, dac_map=record.vddq + 0.2 + 0.001 * np.arange(64))
    with pytest.raises(ValueError):
        lane.dac_end_codes(shut, reference_codes(record))
