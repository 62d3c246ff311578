import numpy as np
import pytest

from dilinkscan import wck

PS = 1e-12
VDD = 0.7


def linear_line(first, step):
    return (first + step * np.arange(wck.CODES)) * PS


def square(t, rises, falls, ramp=6 * PS):
    """A 0..VDD wave crossing VDD/2 at the given times, with linear ramps."""
    edges = sorted([(time, 1) for time in rises] + [(time, -1) for time in falls])
    level = 0.0 if edges[0][1] == 1 else VDD
    v = np.full(t.shape, level)
    for time, direction in edges:
        ramp_part = np.clip((t - (time - ramp / 2)) / ramp, 0.0, 1.0)
        v = v + direction * VDD * ramp_part
    return v


def synthetic_sweep(codes, rise_delay, fall_delay, low=172 * PS, high=360 * PS, tail=60 * PS):
    """Waveforms of a delay line whose delays follow the code of the window each edge launches in."""
    latency = wck.Latency(low=low, high=high, tail=tail)
    plan = wck.sweep_plan(codes, latency)
    stop = plan.stop(high + 50 * PS)
    t = np.arange(0.0, stop, 0.5 * PS)
    wck_t = np.sin(2 * np.pi * (t - wck.START) / wck.PERIOD)
    wck_c = np.zeros_like(t)
    firsts = plan.first_cycles()

    def code_at(cycle):
        return plan.codes[max(i for i, first in enumerate(firsts) if first <= max(cycle, firsts[0]))]

    rises, falls = [], []
    for k in range(int(stop / wck.PERIOD) + 1):
        launch = wck.START + k * wck.PERIOD
        rises.append(launch + rise_delay(code_at(k)))
        falls.append(launch + wck.PERIOD / 2 + fall_delay(code_at(k + 0.5)))
    clk_e = square(t, [time for time in rises if time < stop], [time for time in falls if time < stop])
    clk_o = VDD - clk_e
    table = {"time": t, "v(wckt_rx)": wck_t, "v(wckc_rx)": wck_c, "v(clk_e)": clk_e, "v(clk_o)": clk_o}
    return table, plan, latency


# figures

def test_figures_of_an_even_line():
    result = wck.figures(linear_line(100, 1.5), linear_line(99, 1.5))
    assert result["step"] == pytest.approx(1.5 * PS, abs=1e-4 * PS)
    assert result["min_step"] == pytest.approx(1.5 * PS, abs=1e-4 * PS)
    assert result["range"] == pytest.approx(190.5 * PS, abs=1e-3 * PS)
    assert result["dcd"] == pytest.approx(0.0, abs=1e-4 * PS)


def test_figures_catch_a_doubled_step():
    result = wck.figures(linear_line(100, 3.0), linear_line(99, 3.0))
    assert result["step"] == pytest.approx(3.0 * PS, abs=1e-4 * PS)
    assert result["range"] == pytest.approx(381.0 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("large_on_rise", [True, False])
def test_largest_step_taken_from_either_edge(large_on_rise):
    even = linear_line(100, 1.5)
    bumped = even.copy()
    bumped[40:] += 2.0 * PS
    rise, fall = (bumped, even) if large_on_rise else (even, bumped)
    assert wck.figures(rise, fall)["step"] == pytest.approx(3.5 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("backwards_on_rise", [True, False])
def test_smallest_step_taken_from_either_edge(backwards_on_rise):
    even = linear_line(100, 1.5)
    dipped = even.copy()
    dipped[64:] -= 2.0 * PS
    rise, fall = (dipped, even) if backwards_on_rise else (even, dipped)
    assert wck.figures(rise, fall)["min_step"] == pytest.approx(-0.5 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("short_on_rise", [True, False])
def test_range_taken_from_the_shorter_edge(short_on_rise):
    long_line = linear_line(100, 1.5)
    short_line = linear_line(100, 1.2)
    rise, fall = (short_line, long_line) if short_on_rise else (long_line, short_line)
    assert wck.figures(rise, fall)["range"] == pytest.approx(127 * 1.2 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_dcd_is_the_worst_change_from_code_zero(sign):
    rise = linear_line(100, 1.5)
    fall = linear_line(98, 1.5)
    fall[90] += sign * 0.8 * PS
    fall[20] -= sign * 0.3 * PS
    assert wck.figures(rise, fall)["dcd"] == pytest.approx(0.8 * PS, abs=1e-4 * PS)


def test_figures_refuse_a_missing_code():
    rise = linear_line(100, 1.5)
    rise[17] = np.nan
    with pytest.raises(wck.MeasurementError):
        wck.figures(rise, linear_line(100, 1.5))
    with pytest.raises(wck.MeasurementError):
        wck.figures(rise[:100], linear_line(100, 1.5)[:100])


# arrivals from waveforms

def test_arrival_longer_than_a_period_is_not_folded():
    launches = np.array([1000.0, 1125.0, 1250.0]) * PS
    edges = launches + 300 * PS
    delays = wck.matched_arrivals(launches, edges, 295 * PS)
    assert delays == pytest.approx(np.full(3, 300 * PS), abs=1e-6 * PS)


def test_rising_and_falling_edges_stay_apart():
    codes = [0, 1, 2, 3]
    table, plan, latency = synthetic_sweep(
        codes, lambda code: (160 + 1.5 * code) * PS, lambda code: (170 + 3.0 * code) * PS)
    result, settle = wck.analyse(table, plan, latency, VDD)
    for code in codes:
        assert result["clk_e_rise"][code] == pytest.approx((160 + 1.5 * code) * PS, abs=0.02 * PS)
        assert result["clk_e_fall"][code] == pytest.approx((170 + 3.0 * code) * PS, abs=0.02 * PS)
        assert result["clk_o_rise"][code] == pytest.approx((170 + 3.0 * code) * PS + wck.PERIOD / 2,
                                                           abs=0.02 * PS)
    assert settle == 1


def test_sparse_codes_each_get_their_own_arrival():
    codes = [0, 8, 16, 127]
    table, plan, latency = synthetic_sweep(
        codes, lambda code: (160 + 1.5 * code) * PS, lambda code: (161 + 1.5 * code) * PS)
    result, _ = wck.analyse(table, plan, latency, VDD)
    assert sorted(result["clk_e_rise"]) == codes
    for code in codes:
        assert result["clk_e_rise"][code] == pytest.approx((160 + 1.5 * code) * PS, abs=0.02 * PS)
        assert result["clk_e_fall"][code] == pytest.approx((161 + 1.5 * code) * PS, abs=0.02 * PS)


def test_window_opening_on_a_falling_launch():
    codes = [5, 6, 7]
    table, plan, latency = synthetic_sweep(
        codes, lambda code: (100 + 1.5 * code) * PS, lambda code: (103 + 2.5 * code) * PS,
        low=100 * PS, high=300 * PS)
    assert plan.cycles[:2] == [1.5, 1.5]
    result, _ = wck.analyse(table, plan, latency, VDD)
    for code in codes:
        assert result["clk_e_rise"][code] == pytest.approx((100 + 1.5 * code) * PS, abs=0.02 * PS)
        assert result["clk_e_fall"][code] == pytest.approx((103 + 2.5 * code) * PS, abs=0.02 * PS)
        assert result["clk_o_rise"][code] == pytest.approx((103 + 2.5 * code) * PS + wck.PERIOD / 2,
                                                           abs=0.02 * PS)


def test_edge_still_in_the_line_at_the_next_change_is_skipped():
    launches = np.array([0.0, 125.0, 250.0]) * PS
    delays = np.array([300.0, 301.0, 302.0]) * PS
    late, _ = wck.window_delays(launches, delays, 0.0, 600 * PS, 0.0, 20 * PS)
    early, _ = wck.window_delays(launches, delays, 0.0, 600 * PS, 0.0, -60 * PS)
    assert late == pytest.approx(302.0 * PS)
    assert early == pytest.approx(301.0 * PS)


@pytest.mark.parametrize("low, high, tail", [(150 * PS, 330 * PS, 90 * PS), (330 * PS, 600 * PS, 40 * PS)])
def test_every_window_lets_both_edges_leave(low, high, tail):
    latency = wck.Latency(low=low, high=high, tail=tail)
    codes = list(range(wck.CODES))
    plan = wck.sweep_plan(codes, latency)
    changes = plan.change_times()
    for code, change, following in zip(codes, changes, changes[1:]):
        later_launch = change + wck.CODE_LEAD + wck.PERIOD / 2
        assert later_launch + latency.at(code) <= following + latency.exit_slack() - wck.LATENCY_MARGIN + 1e-18


def test_windows_are_not_longer_than_needed():
    latency = wck.Latency(low=150 * PS, high=330 * PS, tail=90 * PS)
    plan = wck.sweep_plan([1, 126], latency)
    assert plan.cycles == [1.5, 3.0]


def test_settle_codes_hold_longer():
    latency = wck.Latency(low=150 * PS, high=150 * PS, tail=90 * PS)
    plan = wck.sweep_plan([31, 32, 33], latency)
    assert plan.cycles[1] == plan.cycles[0] + wck.SETTLE_CYCLES
    assert plan.cycles[2] == plan.cycles[0]


def test_exit_slack_follows_the_tail():
    short = wck.Latency(low=150 * PS, high=330 * PS, tail=40 * PS)
    long = wck.Latency(low=150 * PS, high=330 * PS, tail=90 * PS)
    assert long.exit_slack() - short.exit_slack() == pytest.approx(50 * PS)
    assert long.exit_slack() == pytest.approx(90 * PS - wck.CODE_EDGE)
    assert long.at(0) == pytest.approx(150 * PS)
    assert long.at(wck.CODES - 1) == pytest.approx(330 * PS)


# code lists

def test_default_sweep_takes_every_code():
    assert wck.sweep_codes() == list(range(wck.CODES))


def test_code_subset_is_sorted():
    assert wck.sweep_codes([127, 0, 64]) == [0, 64, 127]


@pytest.mark.parametrize("codes", [[0, 8, 8], [-1, 5], [0, wck.CODES], []])
def test_bad_code_subset_fails(codes):
    with pytest.raises(ValueError):
        wck.sweep_codes(codes)


def test_decks_overlap_by_one_code():
    parts = wck.sweep_parts(list(range(wck.CODES)), 2)
    assert parts[0] == list(range(64))
    assert parts[1] == list(range(63, 128))
    sparse = wck.sweep_parts([0, 8, 16, 24, 127], 2)
    assert sparse == [[0, 8, 16], [16, 24, 127]]


def test_repeated_code_keeps_the_earlier_deck():
    first = {name: {62: 1.0, 63: 2.0} for name in ("clk_e_rise", "clk_e_fall", "clk_o_rise")}
    second = {name: {63: 5.0, 64: 3.0} for name in ("clk_e_rise", "clk_e_fall", "clk_o_rise")}
    merged = wck.merge_results([first, second])
    assert merged["clk_e_fall"] == {62: 1.0, 63: 2.0, 64: 3.0}
    merged = wck.merge_results([second, first])
    assert merged["clk_e_fall"][63] == 5.0


def test_window_without_a_settled_edge_fails():
    launches = np.array([0.0, 125.0, 250.0]) * PS
    delays = np.array([400.0, 400.0, 400.0]) * PS
    with pytest.raises(wck.MeasurementError):
        wck.window_delays(launches, delays, 0.0, 300 * PS, 0.0, 20 * PS)


def test_settling_counts_cycles_to_the_final_delay():
    launches = np.array([40.0, 165.0, 290.0, 415.0]) * PS
    delays = np.array([150.0, 150.6, 151.0, 151.0]) * PS
    final, cycles = wck.window_delays(launches, delays, 0.0, 700 * PS, 0.0, 20 * PS)
    assert final == pytest.approx(151.0 * PS)
    assert cycles == 3


# waveform files

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(wck.MeasurementError):
        wck.load_trace(tmp_path / "nokit.txt", ["time", "v(clk_e)"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "sweep0.txt"
    path.write_text("time v(clk_e)\n0 0.0\n1e-12 nan-ish\n")
    with pytest.raises(wck.MeasurementError):
        wck.load_trace(path, ["time", "v(clk_e)"])


def test_waveform_without_a_column_fails(tmp_path):
    path = tmp_path / "sweep0.txt"
    path.write_text("time v(clk_e)\n0 0.0\n1e-12 0.1\n")
    with pytest.raises(wck.MeasurementError):
        wck.load_trace(path, ["time", "v(clk_e)", "v(clk_o)"])


def test_arrivals_file_holds_every_code(tmp_path):
    arrivals = wck.Arrivals(np.arange(wck.CODES), linear_line(100, 1.5), linear_line(99, 1.5),
                            linear_line(162.5, 1.5), 1)
    path = tmp_path / "wck_arrivals.csv"
    wck.write_arrivals(arrivals, path)
    rows = path.read_text().splitlines()
    assert rows[0] == "code,clk_e_rise_ps,clk_e_fall_ps,clk_o_rise_ps"
    assert len(rows) == wck.CODES + 1
    assert rows[128].split(",") == ["127", "290.5000", "289.5000", "353.0000"]
