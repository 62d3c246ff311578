import numpy as np
import pytest

from dilinkscan import slicer, training
from dilinkscan.slicer import CLOCK_RISE, PERIOD, MeasurementError

VDD = 0.7
CORNER = {"corner": "tt", "vdd": VDD, "vddq": VDD, "rscale": 1.0, "cscale": 1.0}
STEP = 0.25e-12


# synthetic waveforms

def clock_wave(t, edges=None):
    """Square clock with 15 ps ramps whose rising mid-swing crossings are the sampling edges."""
    phase = (t - CLOCK_RISE + PERIOD / 4) % PERIOD
    rising = np.clip((phase - PERIOD / 4 + 7.5e-12) / 15e-12, 0, 1)
    falling = np.clip((phase - 3 * PERIOD / 4 + 7.5e-12) / 15e-12, 0, 1)
    return VDD * (rising - falling)


def slicer_outputs(t, clock, decisions):
    """Return-to-zero outputs: the winner's side rises while the clock is high."""
    cycle = np.clip(np.floor((t - CLOCK_RISE + PERIOD / 4) / PERIOD).astype(int), 0, len(decisions) - 1)
    high = clock > VDD / 2
    chosen = np.asarray(decisions)[cycle]
    out_p = np.where(high & (chosen == 1), VDD, 0.0)
    out_n = np.where(high & (chosen == 0), VDD, 0.0)
    return out_p, out_n


def write_point(path, decisions_by_seed, references=None, supply=4e-6, drop=None):
    count = len(next(iter(decisions_by_seed.values())))
    t = np.arange(0.0, CLOCK_RISE + count * PERIOD, STEP)
    clock = clock_wave(t)
    names, columns = ["time"], [t]
    for seed, decisions in decisions_by_seed.items():
        out_p, out_n = slicer_outputs(t, clock, decisions)
        reference = np.full_like(t, (references or {}).get(seed, 0.49))
        for name, values in ((f"v(clk_{seed})", clock), (f"v(out_p_{seed})", out_p), (f"v(out_n_{seed})", out_n),
                             (f"v(ref_{seed})", reference), (f"v(inp_{seed})", np.full_like(t, 0.49)),
                             (f"i(vddq_{seed})", np.full_like(t, -supply))):
            if name != drop:
                names.append(name)
                columns.append(values)
    table = np.column_stack(columns)
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


# netlist and mismatch

NETLIST = """* cells
.subckt slicer inp ref clk outp outn vdd vss
+ dvt_input=0 dvt_reference=0 dvt_tail=0
Ntail tail clk vss vss nmos_slvt l=20n nfin=10 delvtrand={dvt_tail}
Ninput drain_p inp tail vss nmos_slvt l=20n nfin=6 delvtrand={dvt_input}
Nreference drain_n ref tail vss nmos_slvt l=20n nfin=6 delvtrand={dvt_reference}
.ends slicer
.subckt threshold_dac c0 ref vddq vdd vss
Ninv0p c0b c0 vdd vdd pmos_rvt l=20n nfin=1
Ninv0n c0b c0 vss vss nmos_rvt l=20n nfin=1
Rleg0 c0b ref 240k
.ends threshold_dac
"""


def test_subcircuit_parameters_and_transistors():
    assert slicer.subckt_parameters(slicer.subckt_lines(NETLIST, "slicer")) == \
        ["dvt_input", "dvt_reference", "dvt_tail"]
    assert slicer.subckt_transistors(slicer.subckt_lines(NETLIST, "threshold_dac")) == ["ninv0p", "ninv0n"]


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError):
        slicer.subckt_lines(NETLIST, "nothing")
    with pytest.raises(MeasurementError):
        slicer.subckt_lines(NETLIST.replace(".ends threshold_dac", ""), "threshold_dac")


def test_seed_mismatch_imposes_on_the_input_device_alone():
    parameters = ["dvt_input", "dvt_reference", "dvt_tail"]
    first = slicer.seed_mismatch(3, parameters, ["ninv0p", "ninv0n"])
    again = slicer.seed_mismatch(3, parameters, ["ninv0p", "ninv0n"])
    draws = np.random.default_rng(3).normal(0.0, slicer.MISMATCH_SIGMA, 5)
    assert first == again
    assert first.slicer["dvt_input"] == pytest.approx(draws[0] + 0.025)
    assert first.slicer["dvt_reference"] == pytest.approx(draws[1])
    assert list(first.dac.values()) == pytest.approx(draws[3:])
    assert slicer.seed_mismatch(4, parameters, ["ninv0p"]).slicer != first.slicer
    with pytest.raises(MeasurementError):
        slicer.seed_mismatch(3, ["dvt_tail"], ["ninv0p"])


# stimulus and deck text

def pwl_value(text, time):
    points = [line.split() for line in text.splitlines() if line.startswith("+")]
    times = [float(point[1].rstrip("p")) * 1e-12 for point in points]
    return np.interp(time, times, [float(point[2].rstrip(")")) for point in points])


def test_eye_is_high_at_the_first_edge_and_alternates():
    text = slicer.eye_source("in_1", CORNER, 6)
    low, high = slicer.eye_levels(CORNER)
    edges = CLOCK_RISE + PERIOD * np.arange(6)
    assert high - low == pytest.approx(0.100)
    assert 0.5 * (low + high) == pytest.approx(0.49)
    assert pwl_value(text, edges) == pytest.approx([high, low, high, low, high, low])
    assert pwl_value(text, edges - 20e-12) == pytest.approx([high, low, high, low, high, low])
    assert list(slicer.expected_eye(6)) == [1, 0, 1, 0, 1, 0]


def test_code_levels_are_binary_lsb_first():
    assert slicer.code_levels(37, VDD) == [VDD, 0.0, VDD, 0.0, 0.0, VDD]
    with pytest.raises(ValueError):
        slicer.code_levels(64, VDD)


def test_deck_mismatches_every_dac_device_and_applies_each_code():
    mismatch = slicer.seed_mismatch(2, ["dvt_input"], ["ninv0p", "ninv0n"])
    corner = dict(CORNER, header="header.spice", netlist="cells.spice")
    lines = slicer.bench_deck(corner, [mismatch], "test", lambda name: f"V{name} {name}_src 0 0.49")
    lines += slicer.point_lines((2,), [5], VDD, 1e-9, "point_0.txt", [0.4725])
    text = "\n".join(lines)
    assert f"alter n.xdac_2.ninv0p delvtrand={mismatch.dac['ninv0p']:.6g}" in text
    assert f"alter n.xdac_2.ninv0n delvtrand={mismatch.dac['ninv0n']:.6g}" in text
    assert f"dvt_input={mismatch.slicer['dvt_input']:.6g}" in text
    assert "alter vcode_2_0 dc=0.7" in text and "alter vcode_2_1 dc=0.0" in text and "alter vcode_2_2 dc=0.7" in text
    assert "alter vin_2 dc=0.472500" in text
    assert "Xdac_2 code_2_0 code_2_1 code_2_2 code_2_3 code_2_4 code_2_5 ref_2 vddq_2 vdd 0 threshold_dac" in text


# decisions

def test_decisions_read_the_winning_side():
    t = np.arange(0.0, CLOCK_RISE + 4 * PERIOD, STEP)
    clock = clock_wave(t)
    out_p, out_n = slicer_outputs(t, clock, [1, 0, 0, 1])
    assert list(slicer.read_decisions(t, clock, out_p, out_n, VDD, 4)) == [1, 0, 0, 1]
    assert list(slicer.read_decisions(t, clock, out_n, out_p, VDD, 4)) == [0, 1, 1, 0]


def test_unresolved_decision_is_marked():
    t = np.arange(0.0, CLOCK_RISE + 3 * PERIOD, STEP)
    clock = clock_wave(t)
    out_p, out_n = slicer_outputs(t, clock, [1, 0, 1])
    out_p = np.where((t > CLOCK_RISE + PERIOD) & (t < CLOCK_RISE + 2 * PERIOD - PERIOD / 4), 0.4, out_p)
    out_n = np.where((t > CLOCK_RISE + PERIOD) & (t < CLOCK_RISE + 2 * PERIOD - PERIOD / 4), 0.38, out_n)
    assert list(slicer.read_decisions(t, clock, out_p, out_n, VDD, 3)) == [1, slicer.UNDECIDED, 1]


def test_too_few_clock_edges_fail():
    t = np.arange(0.0, CLOCK_RISE + 3 * PERIOD, STEP)
    clock = clock_wave(t)
    out_p, out_n = slicer_outputs(t, clock, [1, 0, 1])
    with pytest.raises(MeasurementError):
        slicer.read_decisions(t, clock, out_p, out_n, VDD, 4)


def test_code_is_closed_by_one_wrong_or_unresolved_decision():
    expected = slicer.expected_eye(6)
    assert not slicer.code_closed([1, 0, 1, 0, 1, 0], expected)
    assert slicer.code_closed([1, 0, 1, 1, 1, 0], expected)
    assert slicer.code_closed([1, 0, 1, 0, slicer.UNDECIDED, 0], expected)
    assert slicer.code_closed([0, 1, 0, 1, 0, 1], expected)
    with pytest.raises(MeasurementError):
        slicer.code_closed([1, 0, 1], expected)


def test_trip_from_decisions_takes_the_majority():
    assert slicer.above_trip([1, 1, 0])
    assert slicer.above_trip([0, 1, 1])
    assert not slicer.above_trip([0, 1, 0])
    assert not slicer.above_trip([1, slicer.UNDECIDED, 0])
    with pytest.raises(MeasurementError):
        slicer.above_trip([])
    with pytest.raises(MeasurementError):
        slicer.above_trip([1, 2, 0])


# simulation output

def test_point_reads_each_seed(tmp_path):
    path = write_point(tmp_path / "point_0.txt", {1: [1, 0, 1], 2: [1, 1, 0]}, references={1: 0.5003, 2: 0.4801})
    points = slicer.seed_points(slicer.read_wave(path), (1, 2), VDD, 3)
    assert list(points[1].decisions) == [1, 0, 1]
    assert list(points[2].decisions) == [1, 1, 0]
    assert points[1].reference == pytest.approx(0.5003)
    assert points[2].reference == pytest.approx(0.4801)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError):
        slicer.read_wave(tmp_path / "point_0.txt")


@pytest.mark.parametrize("damage", ["garble", "truncate", "empty"])
def test_garbled_output_fails(tmp_path, damage):
    path = write_point(tmp_path / "point_0.txt", {1: [1, 0, 1]})
    lines = path.read_text().splitlines()
    if damage == "garble":
        lines[40] = lines[40].replace("e", "x", 1)
    elif damage == "truncate":
        lines[-1] = lines[-1][:30]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        slicer.read_wave(path)


def test_missing_column_fails(tmp_path):
    path = write_point(tmp_path / "point_0.txt", {1: [1, 0, 1], 2: [1, 0, 1]}, drop="v(out_n_2)")
    with pytest.raises(MeasurementError, match="out_n_2"):
        slicer.seed_points(slicer.read_wave(path), (1, 2), VDD, 3)


def test_false_operating_point_fails(tmp_path):
    path = write_point(tmp_path / "point_0.txt", {1: [1, 0, 1]}, supply=3e-3)
    with pytest.raises(MeasurementError, match="false operating point"):
        slicer.seed_points(slicer.read_wave(path), (1,), VDD, 3)


# training in step

def eye_closed(trip_at_code_0, step=0.005, margin=0.004):
    """An ideal slicer behind a 5 mV DAC: open when its trip is inside the 440 to 540 mV eye by margin."""
    def closed(code):
        trip = trip_at_code_0 + step * code
        return not 0.44 + margin < trip < 0.54 - margin
    return closed


def test_training_in_step_matches_the_rule_alone():
    models = {1: eye_closed(0.30), 2: eye_closed(0.20), 3: eye_closed(0.36)}
    calls = []

    def evaluate(wanted):
        calls.append({seed: list(codes) for seed, codes in wanted.items()})
        return {seed: {code: models[seed](code) for code in codes} for seed, codes in wanted.items()}

    trained, known, asked = slicer.train_seeds((1, 2, 3), evaluate)
    for seed, closed in models.items():
        assert trained[seed] == training.threshold_search(closed)
        assert set(asked[seed]) <= set(known[seed])
        assert len(known[seed]) <= 22
    # open 29 to 47, 49 to the top code 63, and 17 to 35
    assert trained == {1: 38, 2: 56, 3: 26}
    assert len(calls) == 3
    assert calls[0] == {seed: list(training.COARSE_THRESHOLDS) for seed in (1, 2, 3)}


def test_training_reports_a_slicer_with_no_open_code():
    trained, _, _ = slicer.train_seeds((1,), lambda wanted: {1: {code: True for code in wanted[1]}})
    assert trained[1] is None


def test_prefetch_and_schedule():
    assert slicer.prefetch(8) == list(training.COARSE_THRESHOLDS)
    assert slicer.prefetch(27) == [25, 26, 27]
    assert slicer.prefetch(61) == [61, 62, 63]
    assert slicer.schedule({1: [25, 26, 27], 3: [41]}, (1, 2, 3)) == [[25, 32, 41], [26, 32, 41], [27, 32, 41]]


def test_open_range_stops_at_the_nearest_closed_codes():
    known = {0: True, 4: False, 8: False, 12: True, 16: False, 3: False, 2: True, 9: False, 10: True}
    assert slicer.open_range(8, known) == (3, 9)
    with pytest.raises(MeasurementError):
        slicer.open_range(11, known)


def test_lsb_is_the_fitted_step():
    references = {code: 0.3253 + 0.00515 * code for code in (0, 4, 8, 27, 28, 40)}
    assert slicer.lsb(references) == pytest.approx(0.00515)
    with pytest.raises(MeasurementError):
        slicer.lsb({5: 0.35})


# trip point and residual

def comparators(trips):
    def evaluate(levels):
        return {seed: [level > trips[seed] for level in values] for seed, values in levels.items()}
    return evaluate


def test_bisection_finds_each_trip_and_its_sign():
    trips = {1: 0.4933, 2: 0.4859, 3: 0.49}
    found, resolution = slicer.bisect_trips((1, 2, 3), 0.49, comparators(trips))
    assert resolution == pytest.approx(0.150 / 1024)
    for seed, trip in trips.items():
        assert found[seed] == pytest.approx(trip, abs=resolution)
    assert found[1] - 0.49 == pytest.approx(+0.0033, abs=resolution)
    assert found[2] - 0.49 == pytest.approx(-0.0041, abs=resolution)


def test_bisection_fails_for_a_trip_outside_its_bracket():
    with pytest.raises(MeasurementError, match="seed 2"):
        slicer.bisect_trips((1, 2), 0.49, comparators({1: 0.49, 2: 0.49 - 0.080}))
    with pytest.raises(MeasurementError, match="seed 1"):
        slicer.bisect_trips((1, 2), 0.49, comparators({1: 0.49 + 0.076, 2: 0.49}))


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert slicer.worst({1: -4.9, 2: 3.1}) == (1, -4.9)
    assert slicer.worst({2: 3.1, 1: -4.9}) == (1, -4.9)
    assert slicer.worst({5: 0.4, 6: 0.6}) == (6, 0.6)
    assert slicer.worst({6: 0.6, 5: 0.4}) == (6, 0.6)
    with pytest.raises(MeasurementError):
        slicer.worst({})


# reference motion

def test_reference_motion_at_the_sampling_edges():
    t = np.arange(0.0, CLOCK_RISE + 20 * PERIOD, STEP)
    clock = clock_wave(t)
    cycle = np.floor((t - CLOCK_RISE + PERIOD / 4) / PERIOD)
    since_edge = (t - CLOCK_RISE) % PERIOD

    # op at 0.490, a 2.5 mV rise that settles by cycle 4, 0.6 mV between alternate edges, a 7 mV
    # kick from 10 to 40 ps after every edge and 2 mV more around every other falling edge
    reference = 0.490 + 0.0025 * np.clip(cycle / 4, 0, 1) + 0.0003 * np.where(cycle % 2 == 0, 1, -1)
    reference = reference + np.where((since_edge > 10e-12) & (since_edge < 40e-12), -0.007, 0.0)
    reference = reference + np.where((since_edge > 55e-12) & (since_edge < 70e-12) & (cycle % 2 == 0), 0.002, 0.0)
    reference[0] = 0.490
    start = CLOCK_RISE + 12 * PERIOD - PERIOD / 4
    motion = slicer.reference_motion(t, reference, clock, VDD, start)
    assert motion.at_edges == pytest.approx(0.0006, abs=2e-5)
    assert motion.between == pytest.approx(0.0096, abs=2e-5)
    assert motion.shift == pytest.approx(0.0025, abs=2e-5)
    assert motion.drift == pytest.approx(0.0, abs=2e-5)


def test_reference_motion_sees_drift_and_needs_edges():
    t = np.arange(0.0, CLOCK_RISE + 20 * PERIOD, STEP)
    clock = clock_wave(t)
    reference = 0.49 + 0.001 * t / 1e-9
    start = CLOCK_RISE + 12 * PERIOD - PERIOD / 4
    motion = slicer.reference_motion(t, reference, clock, VDD, start)
    assert motion.drift == pytest.approx(0.001 * 8 * PERIOD / 1e-9, rel=1e-3)
    assert motion.at_edges == pytest.approx(0.001 * 7 * PERIOD / 1e-9, rel=1e-3)
    with pytest.raises(MeasurementError):
        slicer.reference_motion(t, reference, clock, VDD, CLOCK_RISE + 16 * PERIOD)
    with pytest.raises(MeasurementError):
        slicer.reference_motion(t, reference, clock, VDD, CLOCK_RISE + 4 * PERIOD)
