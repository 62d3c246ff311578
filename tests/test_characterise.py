import json

import numpy as np
import pytest

from dilinkscan import characterise, mer
from dilinkscan.characterise import PERIOD, SLICER_NODES, UI

VDD = 0.7
CORNER = {"vdd": VDD, "vddq": VDD}
RAMP_STEP = characterise.RAMP_SPAN / characterise.RAMP_CYCLES


def dac_log(values):
    return "\n".join(f"dac_map {code} {value:.6f} 6.3e-06" for code, value in enumerate(values)) + "\n"


def test_dac_map_reads_every_code():
    values = 0.325 + 0.005 * np.arange(64)
    assert np.allclose(characterise.parse_dac_map("noise\n" + dac_log(values)), values)


@pytest.mark.parametrize("damage", ["drop", "repeat", "garble", "fall", "false point"])
def test_dac_map_rejects_damage(damage):
    lines = dac_log(0.325 + 0.005 * np.arange(64)).splitlines()
    if damage == "drop":
        del lines[17]
    elif damage == "repeat":
        lines.append(lines[3])
    elif damage == "garble":
        lines[40] = "dac_map 40 0.52x 6.3e-06"
    elif damage == "fall":
        lines[40] = "dac_map 40 0.1 6.3e-06"
    else:
        lines[31] = "dac_map 31 0.4848 7.1e+06"
    with pytest.raises(ValueError):
        characterise.parse_dac_map("\n".join(lines))


def test_trip_point_interpolates():
    values = np.linspace(0.40, 0.60, 21)
    decisions = (values > 0.455).astype(int)
    assert characterise.trip_point(values, decisions) == pytest.approx(0.455)


def test_trip_point_needs_one_rising_change():
    values = np.linspace(0.40, 0.60, 5)
    with pytest.raises(ValueError):
        characterise.trip_point(values, [1, 1, 0, 0, 0])
    with pytest.raises(ValueError):
        characterise.trip_point(values, [0, 1, 0, 1, 1])


def ideal_slicer_run(offsets, delays, clock_latency=25e-12, reference=0.49):
    """Waveforms of an ideal bench run: each slicer decides inp against ref + offset at clock + delay."""
    _, _, _, stop = characterise.slicer_schedule()
    t = np.arange(0.0, stop, 0.25e-12)
    points = characterise.input_points(0.7 * VDD)
    inp = np.interp(t, [p[0] for p in points], [p[1] for p in points])

    first = characterise.SETTLE_CYCLES * PERIOD + clock_latency
    phase_e = ((t - first) % PERIOD) < UI
    wave = {"time": t, "v(inp)": inp,
            "v(clk_e)": np.where(phase_e, VDD, 0.0), "v(clk_o)": np.where(phase_e, 0.0, VDD)}
    edges = {"clk_e": first + PERIOD * np.arange(int(stop / PERIOD) + 1)}
    edges["clk_o"] = edges["clk_e"] + UI
    for name, offset, delay in zip(SLICER_NODES, offsets, delays):
        clock = characterise.CLOCK_OF[name]
        out_p = np.zeros_like(t)
        out_n = np.zeros_like(t)
        for edge in edges[clock]:
            decision = np.interp(edge + delay, t, inp) > reference + offset
            window = (t >= edge + 10e-12) & (t < edge + UI - 5e-12)
            (out_p if decision else out_n)[window] = VDD
        wave[f"v({name}_p)"] = out_p
        wave[f"v({name}_n)"] = out_n
        wave[f"v(ref_{name})"] = np.full_like(t, reference)
    return wave


@pytest.mark.parametrize("latency", [22e-12, 37e-12])
def test_slicers_known_offsets_and_instants(latency):
    offsets = (0.026, -0.004, 0.011, -0.031)
    delays = (3e-12, 1e-12, 6e-12, 2e-12)
    results = characterise.analyse_slicers(ideal_slicer_run(offsets, delays, clock_latency=latency), CORNER)
    for name, offset, delay in zip(SLICER_NODES, offsets, delays):
        # the ramp moves by a step a cycle, so the trip point is known to half a step
        assert results[name]["offset"] == pytest.approx(offset, abs=0.55 * RAMP_STEP + 0.2e-3)
        assert results[name]["sampling_delay"] == pytest.approx(delay, abs=1.5e-12)


def test_slicers_with_outputs_swapped_fail():
    wave = ideal_slicer_run((0.0, 0.0, 0.0, 0.0), (2e-12,) * 4)
    wave["v(ep_p)"], wave["v(ep_n)"] = wave["v(ep_n)"], wave["v(ep_p)"]
    with pytest.raises(ValueError):
        characterise.analyse_slicers(wave, CORNER)


def test_slicers_with_a_missing_trace_fail():
    wave = ideal_slicer_run((0.0, 0.0, 0.0, 0.0), (2e-12,) * 4)
    del wave["v(om_n)"]
    with pytest.raises(KeyError):
        characterise.analyse_slicers(wave, CORNER)


# the characterisation record

def test_synthetic_round_trips_through_json(tmp_path):
    original = characterise.synthetic()
    path = tmp_path / "plant.json"
    original.to_json(path, generated="by this test")
    copy = characterise.Characterisation.from_json(path)
    assert copy.corner == "tt" and copy.spu == original.spu
    np.testing.assert_array_equal(copy.victim.fall_01, original.victim.fall_01)
    np.testing.assert_array_equal(copy.aggressors.rise[1], original.aggressors.rise[1])
    np.testing.assert_array_equal(copy.even_instant, original.even_instant)
    assert copy.dac_settle_tau == original.dac_settle_tau
    assert copy.data_latency == pytest.approx(original.data_latency)


def test_synthetic_instants_follow_the_contract():
    record = characterise.synthetic()
    assert 0 <= record.even_instant[0] < 2 * UI
    assert np.all(np.diff(record.even_instant) > 0)
    assert record.even_instant[-1] - record.even_instant[0] > 2 * UI
    np.testing.assert_allclose(record.odd_instant - record.even_instant, UI, atol=3e-12)


def test_resampling_keeps_every_fifth_sample():
    record = characterise.synthetic(spu=125, edge_ui=8)
    coarse = record.resampled(25)
    assert coarse.spu == coarse.victim.spu == coarse.aggressors.spu == 25
    np.testing.assert_array_equal(coarse.victim.rise_10, record.victim.rise_10[::5])
    np.testing.assert_array_equal(coarse.aggressors.fall[0], record.aggressors.fall[0][::5])
    with pytest.raises(ValueError):
        record.resampled(30)


@pytest.mark.parametrize("damage", ["missing key", "short map", "falling instants", "odd before even",
                                    "ragged edge", "not json"])
def test_damaged_record_fails(tmp_path, damage):
    data = characterise.synthetic().to_dict()
    if damage == "missing key":
        del data["dac_settle_tau"]
    elif damage == "short map":
        data["dac_map"] = data["dac_map"][:63]
    elif damage == "falling instants":
        data["even_instant"][40], data["even_instant"][41] = data["even_instant"][41], data["even_instant"][40]
    elif damage == "odd before even":
        data["odd_instant"] = [value - 2 * UI for value in data["odd_instant"]]
    elif damage == "ragged edge":
        data["victim"]["rise_10"] = data["victim"]["rise_10"][:-3]
    path = tmp_path / "plant.json"
    path.write_text("{ broken" if damage == "not json" else json.dumps(data))
    with pytest.raises(ValueError):
        characterise.Characterisation.from_json(path)


# DAC settling

def dac_step_trace(tau, dac_map):
    t = np.arange(0.0, characterise.DAC_STEP_WINDOW, 10e-12)
    low, high = (dac_map[code] for code in characterise.DAC_STEP)
    after = np.clip(t - characterise.DAC_STEP_AT, 0.0, None)
    return t, high + (low - high) * np.exp(-after / tau)


@pytest.mark.parametrize("tau", [0.8e-9, 2.1e-9])
def test_dac_settling_of_a_first_order_step(tau):
    dac_map = 0.325 + 0.005 * np.arange(64)
    t, v = dac_step_trace(tau, dac_map)
    assert characterise.dac_settle_tau(t, v, dac_map) == pytest.approx(tau, rel=0.02)


def test_dac_settling_fails_on_a_step_that_never_settles_or_starts_elsewhere():
    dac_map = 0.325 + 0.005 * np.arange(64)
    t, v = dac_step_trace(6e-9, dac_map)
    with pytest.raises(ValueError, match="never settles"):
        characterise.dac_settle_tau(t, v, dac_map)
    t, v = dac_step_trace(1e-9, dac_map)
    with pytest.raises(ValueError, match="starts"):
        characterise.dac_settle_tau(t, v + 0.02, dac_map)
    with pytest.raises(ValueError):
        characterise.dac_settle_tau(t[:10], v[:10], dac_map)


# sampling instants

def sweep_arrivals(first_e, first_o, step):
    codes = np.array(characterise.wck_codes())
    arrivals = characterise.wck.Arrivals(codes=codes, clk_e_rise=first_e + step * codes,
                                         clk_e_fall=first_e + step * codes + UI,
                                         clk_o_rise=first_o + step * codes, settle_cycles=2)
    return arrivals


def test_arrivals_interpolate_between_measured_codes():
    measured = characterise.interpolated_arrivals(sweep_arrivals(236e-12, 299e-12, 1.5e-12))
    assert measured["clk_e"].shape == (128,)
    assert measured["clk_e"][13] == pytest.approx(236e-12 + 13 * 1.5e-12)
    assert measured["clk_o"][127] == pytest.approx(299e-12 + 127 * 1.5e-12)


def test_arrivals_that_fall_or_miss_a_code_fail():
    arrivals = sweep_arrivals(236e-12, 299e-12, 1.5e-12)
    arrivals.clk_e_rise[5] = arrivals.clk_e_rise[4] - 1e-12
    with pytest.raises(ValueError, match="rise"):
        characterise.interpolated_arrivals(arrivals)
    arrivals = sweep_arrivals(236e-12, 299e-12, 1.5e-12)
    arrivals.clk_o_rise[3] = np.nan
    with pytest.raises(ValueError, match="missing"):
        characterise.interpolated_arrivals(arrivals)


@pytest.mark.parametrize("pin_e", [1957.7e-12, 2020.1e-12])
def test_absolute_instants_pin_the_sweep_and_do_not_wrap(pin_e):
    step = 1.5e-12
    measured = characterise.interpolated_arrivals(sweep_arrivals(236e-12, 299e-12, step))
    delays = np.array([1.0e-12, 3.0e-12, 2.0e-12, 4.0e-12])
    launch = 330e-12
    pin_o = pin_e + UI + 0.4e-12
    even, odd = characterise.absolute_instants(measured, pin_e, pin_o, delays, launch)

    # clk_e at the pin code samples 2 ps after its edge, some whole number of periods from the instant
    at_pin = pin_e + 2e-12 - launch
    periods = (at_pin - even[characterise.PIN_CODE]) / (2 * UI)
    assert periods == pytest.approx(round(periods), abs=1e-6)
    assert 0 <= even[0] < 2 * UI
    np.testing.assert_allclose(np.diff(even), step)
    assert even[-1] - even[0] > 2 * UI
    np.testing.assert_allclose(odd - even, UI + 0.4e-12 + 1e-12, atol=1e-15)


def test_settled_edge_is_the_last_rising_crossing():
    t = np.arange(0.0, 1e-9, 0.5e-12)
    clock = np.where(((t - 20e-12) % 125e-12) < 62.5e-12, 0.7, 0.0)
    assert characterise.settled_edge(t, clock, 0.35) == pytest.approx(895e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        characterise.settled_edge(t[:600], clock[:600], 0.35)


def test_edge_stimulus_starts_idle_and_its_lines_differ():
    stimulus = characterise.edge_stimulus({})
    lines = [stimulus.victim, *stimulus.aggressors]
    for bits in lines:
        assert len(bits) == stimulus.bits
        assert np.all(bits[:characterise.EDGE_IDLE_BITS] == 1)
    assert not np.array_equal(lines[0][4:], lines[1][4:])
    counts = {kind: len(n) for kind, n in mer.victim_transitions(stimulus.victim).items()}
    assert min(counts.values()) >= 15


def test_mismatch_is_fixed_and_imposes_the_offset_on_one_device():
    first = characterise.slicer_mismatch()
    assert first == characterise.slicer_mismatch()
    values = [value for slicer in SLICER_NODES for value in first[slicer].values()]
    assert 0.005 < np.std(values) < 0.02
    reference = np.random.default_rng(characterise.MISMATCH_SEED)
    names = characterise.slicer_parameters()
    draws = {slicer: {name: reference.normal(0.0, characterise.MISMATCH_SIGMA) for name in names}
             for slicer in SLICER_NODES}
    assert first["ep"]["dvt_input"] - draws["ep"]["dvt_input"] == pytest.approx(characterise.IMPOSED_OFFSET)
    assert first["op"]["dvt_input"] == pytest.approx(draws["op"]["dvt_input"])


def test_zq_codes_give_the_driver_nrz_leg_codes():
    calibrated = characterise.training.ZqResult(zpu_units=24, ztt=96, zpd_units=25, slew_units=16, comparisons=0,
                                                boundaries={})
    codes = characterise.zq_codes(calibrated)
    assert (codes["zpd"], codes["zpu"], codes["ztt"]) == (0x18D, 0x18C, 96)
    with pytest.raises(ValueError):
        characterise.zq_codes(characterise.training.ZqResult(zpu_units=47, ztt=96, zpd_units=25, slew_units=16,
                                                             comparisons=0, boundaries={}))


# characterise() without ngspice

def stubbed_characterise(monkeypatch, tmp_path):
    """characterise() with every deck and its reading stubbed; returns the decks that it ran."""
    from pathlib import Path

    from dilinkscan import wck

    synthetic = characterise.synthetic(spu=characterise.EDGE_SPU, edge_ui=characterise.EDGE_UI)
    ran = []

    def run(deck, folder, name, outputs=(), timeout=3600):
        ran.append(name)
        Path(folder).mkdir(parents=True, exist_ok=True)
        log = Path(folder) / f"{name}.log"
        log.write_text(dac_log(synthetic.dac_map) if name == "dac" else "")
        characterise.spice.CPU_SECONDS[str(Path(folder) / name)] = 10.0 + len(ran)
        return log

    def sweep(corner, folder, halves, codes):
        ran.append("delay")
        codes = np.asarray(codes)
        rise = 100e-12 + 1.5e-12 * codes
        return wck.Arrivals(codes=codes, clk_e_rise=rise, clk_e_fall=rise + UI, clk_o_rise=rise + UI,
                            settle_cycles=3)

    delays = synthetic.sampling_delay
    slicers = {name: {"offset": offset, "reference": 0.49, "sampling_delay": delay}
               for name, offset, delay in zip(SLICER_NODES, synthetic.offsets, delays)}
    for name in ("edge_deck", "slicer_deck", "dac_map_deck", "clock_pin_deck"):
        monkeypatch.setattr(characterise, name, lambda *args, deck=name: deck)
    monkeypatch.setattr(characterise.spice, "run", run)
    monkeypatch.setattr(characterise.wck, "sweep", sweep)
    monkeypatch.setattr(characterise, "analyse_slicers", lambda wave, corner: slicers)
    monkeypatch.setattr(characterise, "dac_settle_tau", lambda t, v, dac_map: 1.2e-9)
    monkeypatch.setattr(characterise.waveform, "read_wrdata", lambda path: {
        "time": np.arange(3.0), "v(ref)": np.zeros(3), "v(clk_e)": np.zeros(3), "v(clk_o)": np.zeros(3)})
    monkeypatch.setattr(characterise, "settled_edge", lambda t, v, level: 2.0e-9)
    monkeypatch.setattr(characterise, "solve_edges",
                        lambda wave, stimulus, timing: (ran.append("solved") or synthetic.victim, synthetic.aggressors))
    return ran, synthetic


CHARACTERISE_CORNER = {"corner": "tt", "vdd": VDD, "vddq": VDD}


def test_characterise_runs_the_nrz_edge_deck_by_default(monkeypatch, tmp_path):
    ran, synthetic = stubbed_characterise(monkeypatch, tmp_path)
    record = characterise.characterise(CHARACTERISE_CORNER, tmp_path, mismatch={}, tables=synthetic.zq)
    assert sorted(ran) == ["dac", "delay", "edges", "pin", "slicers", "solved"]
    assert record.nrz_edges and record.victim is synthetic.victim and record.aggressors is synthetic.aggressors
    assert set(record.extra["cpu_seconds"]) == {"edges", "slicers", "dac", "pin"}


def test_characterise_can_leave_the_nrz_edges_out(monkeypatch, tmp_path):
    ran, synthetic = stubbed_characterise(monkeypatch, tmp_path)
    record = characterise.characterise(CHARACTERISE_CORNER, tmp_path, mismatch={}, tables=synthetic.zq,
                                       nrz_edges=False)
    assert sorted(ran) == ["dac", "delay", "pin", "slicers"]
    assert not record.nrz_edges and record.victim is None and record.aggressors is None
    assert set(record.extra["cpu_seconds"]) == {"slicers", "dac", "pin"}
    np.testing.assert_allclose(record.dac_map, synthetic.dac_map, atol=1e-6)
    np.testing.assert_array_equal(record.offsets, synthetic.offsets)
    assert np.all(np.diff(record.even_instant) > 0) and record.extra["codes"]

    # the same instants with the NRZ edges run
    again = characterise.characterise(CHARACTERISE_CORNER, tmp_path / "again", mismatch={}, tables=synthetic.zq)
    np.testing.assert_array_equal(record.even_instant, again.even_instant)
    np.testing.assert_array_equal(record.odd_instant, again.odd_instant)
    assert record.delay_settle == again.delay_settle and record.extra["codes"] == again.extra["codes"]


def without_nrz_edges(record):
    from dataclasses import replace

    return replace(record, victim=None, aggressors=None)


def test_record_without_nrz_edges_round_trips_through_json(tmp_path):
    from dilinkscan import pam3mer

    record = without_nrz_edges(pam3mer.with_synthetic_pam3(characterise.synthetic()))
    path = tmp_path / "record.json"
    record.to_json(path)
    data = json.loads(path.read_text())
    assert data["victim"] is None and data["aggressors"] is None
    copy = characterise.Characterisation.from_json(path)
    assert copy.victim is None and copy.aggressors is None and not copy.nrz_edges
    np.testing.assert_array_equal(copy.pam3.edges[(0, 1, 2)], record.pam3.edges[(0, 1, 2)])
    assert copy.resampled(5).pam3.spu == 5 and copy.resampled(5).victim is None
    with pytest.raises(ValueError):
        copy.data_latency


@pytest.mark.parametrize("damage", ["no victim key", "victim alone", "neighbours alone"])
def test_nrz_edges_left_out_only_whole_and_by_name(tmp_path, damage):
    data = characterise.synthetic().to_dict()
    if damage == "no victim key":
        del data["victim"]
    elif damage == "victim alone":
        data["aggressors"] = None
    else:
        data["victim"] = None
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        characterise.Characterisation.from_json(path)
