import numpy as np
import pytest

from dilinkscan import pam3driver, ternary
from dilinkscan.lanedeck import UI

CORNER = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "rscale": 1.0}
SHARES = [15, 16, 17, 18]


# level mismatch

def test_rlm_known_answers():
    assert pam3driver.rlm(0.7, 0.49, 0.28) == pytest.approx(1.0)
    # mid 20 mV high of centre: 2 * 0.19 / 0.42
    assert pam3driver.rlm(0.7, 0.51, 0.28) == pytest.approx(0.38 / 0.42)
    assert pam3driver.rlm(0.7, 0.47, 0.28) == pytest.approx(0.38 / 0.42)


@pytest.mark.parametrize("levels, value", [((0.7, 0.7, 0.28), 0.0), ((0.7, 0.77, 0.28), -2 * 0.07 / 0.42),
                                           ((0.7, 0.21, 0.49), -2 * 0.28 / 0.21)])
def test_rlm_of_a_mid_on_or_past_a_rail_reads_a_closed_eye(levels, value):
    assert pam3driver.rlm(*levels) == pytest.approx(value)


@pytest.mark.parametrize("levels", [(0.28, 0.49, 0.7), (0.5, 0.5, 0.5), (0.7, float("nan"), 0.28), (float("inf"), 0.5, 0.28)])
def test_rlm_of_a_high_not_above_low_or_a_garbled_level_fails(levels):
    with pytest.raises(pam3driver.MeasurementError):
        pam3driver.rlm(*levels)


def test_output_impedance_takes_the_termination_out():
    # 48 ohm against 60 ohm is 26.67 ohm in parallel
    parallel = 48 * 60 / 108
    sunk, sourced = 0.5 - parallel * 100e-6, 0.5 + parallel * 100e-6
    assert pam3driver.output_impedance(sunk, sourced, 100e-6, 60) == pytest.approx(48)


@pytest.mark.parametrize("sunk, sourced", [(0.51, 0.49), (0.5, 0.5), (0.49, 0.51)])
def test_output_impedance_of_a_swapped_or_dead_probe_fails(sunk, sourced):
    with pytest.raises(pam3driver.MeasurementError):
        pam3driver.output_impedance(sunk, sourced, 100e-6, 60)


# share

def levels_with(mids):
    found = {"high": (0.70, 0, 0), "low": (0.28, 0, 0)}
    found.update({f"mid{share}": (mid, 0, 0) for share, mid in mids.items()})
    return found


@pytest.mark.parametrize("mids, share", [({15: 0.45, 16: 0.47, 17: 0.492, 18: 0.52}, 17),
                                         ({15: 0.45, 16: 0.492, 17: 0.51, 18: 0.52}, 16)])
def test_best_share_is_the_one_nearest_the_middle_in_either_order(mids, share):
    found, value = pam3driver.best_share(levels_with(mids), SHARES)
    assert found == share
    assert value == pytest.approx(2 * (0.49 - 0.28 - 0.002) / 0.42)


@pytest.mark.parametrize("mids, share", [({15: 0.49, 16: 0.50, 17: 0.51, 18: 0.52}, 15),
                                         ({15: 0.44, 16: 0.45, 17: 0.46, 18: 0.47}, 18)])
def test_best_share_at_an_end_of_the_scan_leaves_no_room(mids, share):
    found, _ = pam3driver.best_share(levels_with(mids), SHARES)
    assert found == share
    assert pam3driver.share_room(found, SHARES) == 0


def test_share_room_counts_to_the_nearer_end_from_either_side():
    shares = list(range(14, 21))
    assert pam3driver.share_room(15, shares) == 1
    assert pam3driver.share_room(19, shares) == 1
    assert pam3driver.share_room(16, shares) == 2
    assert pam3driver.share_room(17, shares) == 3
    with pytest.raises(pam3driver.MeasurementError):
        pam3driver.share_room(21, shares)


def test_parse_levels_reads_every_case_and_refuses_a_missing_one():
    text = "\n".join(["level high 0.69 0.688 0.692", "level low 0.29 0.288 0.292", "level mid15 0.47 0.468 0.472",
                      "level mid16 0.48 0.478 0.482", "level mid17 0.50 0.498 0.502", "level mid18 0.51 0.508 0.512"])
    found = pam3driver.parse_levels(text, SHARES)
    assert found["mid17"] == (0.50, 0.498, 0.502) and found["low"][0] == 0.29
    with pytest.raises(pam3driver.MeasurementError):
        pam3driver.parse_levels(text.replace("level mid17", "level mid19"), SHARES)
    with pytest.raises(pam3driver.MeasurementError):
        pam3driver.parse_levels(text.replace("0.50 ", "nan "), SHARES)


# decks

def driver_lines(deck):
    return {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("Xdriver")}


def test_levels_decks_drive_each_long_run_as_the_post_tap_sees_it():
    cases = pam3driver.level_cases(SHARES)
    assert [name for name, _, _ in cases] == ["high", "low", "mid15", "mid16", "mid17", "mid18"]
    drivers = {}
    for case in cases:
        deck = pam3driver.levels_deck(CORNER, 24, 25, 1, case)
        drivers.update(driver_lines(deck))
        assert f"Rtermination_{case[0]} pad_{case[0]} vddq {{60*rscale}}" in deck
    assert drivers["Xdriver_high"][1:5] == ["vdd", "vdd", "0", "0"]
    assert drivers["Xdriver_low"][1:5] == ["0", "0", "vdd", "vdd"]
    assert drivers["Xdriver_mid17"][1:5] == ["vdd", "0", "vdd", "0"]
    zpd = sum(1 << bit for bit, node in enumerate(drivers["Xdriver_mid17"][5:21]) if node == "vdd")
    assert zpd == ternary.leg_code(25, ternary.PULL_DOWN, 8, 17)


def test_edge_deck_streams_follow_the_thermometer_and_post_rules():
    per_ui = pam3driver.held_symbols((ternary.LOW, ternary.HIGH), run_ui=2)
    lines = pam3driver.stream_sources(per_ui, "0.7")
    # a and b rise at UI 2; the post streams fall one UI later
    start = (pam3driver.EDGE_START + 2 * UI) * 1e12
    later = start + UI * 1e12
    assert lines[0] == f"Va a_source 0 pwl(0 0 {start:.3f}p 0 {start + 15:.3f}p 0.7)"
    assert lines[4] == f"Va_post a_post_source 0 pwl(0 0.7 {later:.3f}p 0.7 {later + 15:.3f}p 0)"
    assert lines[6] == f"Vb_post b_post_source 0 pwl(0 0.7 {later:.3f}p 0.7 {later + 15:.3f}p 0)"


# edges

def synthetic_pad(symbols, rise, levels=(0.28, 0.49, 0.70), run_ui=2):
    """Each level change as a linear ramp of 20-80 % time `rise`, starting 10 ps after the data edge."""
    time = np.arange(0, pam3driver.EDGE_START + len(symbols) * run_ui * UI, 0.25e-12)
    pad = np.full(time.shape, levels[symbols[0]])
    ramp = rise / 0.6
    for k in range(1, len(symbols)):
        start = pam3driver.EDGE_START + k * run_ui * UI + pam3driver.EDGE / 2 + 10e-12
        before, after = levels[symbols[k - 1]], levels[symbols[k]]
        fraction = np.clip((time - start) / ramp, 0, 1)
        later = time >= start
        pad[later] = before + (after - before) * fraction[later]
    return time, pad


def test_edge_times_known_answer_for_rises_and_falls():
    symbols = (ternary.LOW, ternary.MID, ternary.HIGH, ternary.LOW)
    time, pad = synthetic_pad(symbols, 20e-12)
    found = pam3driver.edge_times(time, pad, symbols, run_ui=2)
    assert [(before, after) for before, after, _ in found] == list(zip(symbols[:-1], symbols[1:]))
    assert [seconds for _, _, seconds in found] == pytest.approx([20e-12] * 3, abs=0.3e-12)


def test_edge_times_of_a_flat_pad_fails():
    symbols = (ternary.LOW, ternary.MID)
    time, pad = synthetic_pad(symbols, 20e-12, levels=(0.5, 0.5, 0.5))
    with pytest.raises(pam3driver.MeasurementError):
        pam3driver.edge_times(time, pad, symbols, run_ui=2)


def test_edge_times_of_a_short_run_fails():
    symbols = (ternary.LOW, ternary.MID, ternary.HIGH)
    time, pad = synthetic_pad(symbols, 20e-12)
    keep = time < pam3driver.EDGE_START + 4 * UI + 20e-12
    with pytest.raises(pam3driver.MeasurementError):
        pam3driver.edge_times(time[keep], pad[keep], symbols, run_ui=2)


def test_levels_deck_probes_its_pad_from_one_sweep():
    deck = pam3driver.levels_deck(CORNER, 24, 25, 1, ("mid18", ternary.MID, 18))
    assert deck.count(" probe 0 1") == 1 and deck.count("Xdriver") == 1
    assert "dc vprobe -0.0001 " in deck and "option noopiter" in deck
    assert 'echo "level mid18 $&nominal_mid18 $&sunk_mid18 $&sourced_mid18"' in deck


def test_read_edges_keeps_a_repeated_row_once_and_refuses_time_going_back(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text(" time v(pad)\n 1.0e-12 0.5 \n 2.0e-12 0.6 \n 2.0e-12 0.6 \n 3.0e-12 0.7 \n")
    wave = pam3driver.read_edges(path)
    assert list(wave["time"]) == [1.0e-12, 2.0e-12, 3.0e-12] and list(wave["v(pad)"]) == [0.5, 0.6, 0.7]
    path.write_text(" time v(pad)\n 1.0e-12 0.5 \n 2.0e-12 0.6 \n 1.5e-12 0.65 \n 3.0e-12 0.7 \n")
    with pytest.raises(pam3driver.MeasurementError):
        pam3driver.read_edges(path)
    path.write_text(" time v(pad)\n 1.0e-12 0.5 \n 2.0e-12 \n 3.0e-12 0.7 \n")
    with pytest.raises(ValueError):
        pam3driver.read_edges(path)


def test_level_codes_give_each_leg_its_own_share():
    # tt at share 32 keeps the codes of one share for both legs; at ss and share 33 the pull-down
    # leg is at 17/32 and the pull-up at 15/32
    assert pam3driver.level_codes(24, 25, 32) == (0x6D2A, 0x6D29)
    zpd, zpu = pam3driver.level_codes(30, 30, 33)
    assert ternary.leg_units(zpd)["main_a"] == 12
    assert ternary.leg_units(zpu)["main_a"] == 10
