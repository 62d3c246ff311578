import re

import numpy as np
import pytest

from dilinkscan import lanedeck, ternary
from dilinkscan.lanedeck import UI, Timing
from dilinkscan.prbs import prbs

CORNER = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 0.7, "vddq": 0.7}


def pwl_points(lines, name):
    """(time, level) points of one PWL source, levels as written."""
    text = "\n".join(lines)
    body = re.search(rf"^V{name} \S+ 0 PWL\((.*?)\)", text, re.MULTILINE | re.DOTALL).group(1)
    points = re.findall(r"\+ ([-\d.]+)p (\S+)", body)
    return [(float(time) * 1e-12, level) for time, level in points]


def level_at(points, time, high="{vdd}"):
    """Value of a PWL of 0 and `high` at `time`, as 0 or 1 between its ramps."""
    times = [point[0] for point in points]
    values = [1.0 if point[1] == high else 0.0 for point in points]
    return float(np.interp(time, times, values))


@pytest.mark.parametrize("rise", [0.0, 40e-12, 125e-12])
def test_wck_sources_have_rising_time_points(rise):
    lines = lanedeck.wck_sources(Timing(wck_rise=rise), 2e-9)
    for name in ("wckt", "wckc"):
        times = [time for time, _ in pwl_points(lines, name)]
        assert times[0] == 0.0
        assert np.all(np.diff(times) > 0)


def test_wck_sources_keep_their_phase():
    points = pwl_points(lanedeck.wck_sources(Timing(), 1e-9), "wckt")
    highs = [time for time, level in points if level == "{vddq}"]
    # wckt reaches its high level 7.5 ps after each rise at 2 UI spacing, the edge at 0 dropped
    assert highs[0] == pytest.approx(2 * UI + lanedeck.EDGE / 2)
    assert highs[2] - highs[0] == pytest.approx(2 * UI)


def test_last_stage_inputs_hold_each_bit_while_the_stage_samples_it():
    timing = Timing()
    bits = np.concatenate([np.ones(4, dtype=np.int8), prbs(9, 60)])
    lines = lanedeck.stage3_sources(bits, timing, timing.launch(len(bits)))
    even, odd = pwl_points(lines, "bits_even"), pwl_points(lines, "bits_odd")
    for n in range(2, len(bits) - 1):
        points = even if n % 2 == 0 else odd
        # the stage samples bit n through the clk8 phase before it launches
        for time in (timing.launch(n) - UI + 5e-12, timing.launch(n) - 1e-12):
            assert level_at(points, time) == bits[n], f"bit {n}"


# driver instance

def test_driver_instance_puts_each_stream_on_its_group():
    codes = lanedeck.Codes(zpd=ternary.leg_code(25, ternary.PULL_DOWN), zpu=ternary.leg_code(24, ternary.PULL_UP), slew=1)
    line = lanedeck.driver_instance(codes, ("a", "b", "a_post", "b_post"))
    assert line == ("Xdriver a b a_post b_post vdd 0 vdd vdd 0 0 0 vdd vdd 0 0 0 0 0 0 0 "
                    "0 0 vdd vdd 0 0 0 vdd vdd 0 0 0 0 0 0 0 vdd 0 pad_tx vddq vdd 0 driver")


def test_driver_instance_at_a_pam3_split_sets_the_post_bits():
    # 24 units at weight 8 and share 32/64: 9 and 9 on the main groups, 3 and 3 on the post groups
    codes = lanedeck.Codes(zpd=ternary.leg_code(24, ternary.PULL_DOWN, 8, 32), zpu=0, slew=2)
    fields = lanedeck.driver_instance(codes, lanedeck.nrz_streams("q"), "pad", "dut", "vddq_dut").split()
    zpd = [field == "vdd" for field in fields[5:21]]
    assert zpd == [True, False, False, True, False] * 2 + [True, True, False] * 2
    assert fields[:5] == ["Xdut", "q", "q", "q", "q"] and fields[-5:] == ["pad", "vddq_dut", "vdd", "0", "driver"]
    assert fields[37:39] == ["0", "vdd"]


@pytest.mark.parametrize("codes, streams", [
    (lanedeck.Codes(zpd=0x18C, zpu=0x18C), ("q", "q")),
    (lanedeck.Codes(zpd=0x18C, zpu=0x18C), ("q",) * 5),
    (lanedeck.Codes(zpd=0x10, zpu=0x18C), ("q",) * 4),
    (lanedeck.Codes(zpd=0x18C, zpu=1 << 16), ("q",) * 4),
    (lanedeck.Codes(zpd=-1, zpu=0x18C), ("q",) * 4),
])
def test_driver_instance_refuses_bad_codes_or_streams(codes, streams):
    with pytest.raises(ValueError):
        lanedeck.driver_instance(codes, streams)


def copies(fields):
    return next((int(field.split("=")[1]) for field in fields if field.startswith("copies=")), 1)


def weight(fields):
    return next(int(field.split("=")[1]) for field in fields if field.startswith("w="))


DRIVER = lanedeck.spice.circuit("driver").read_text()


@pytest.mark.parametrize("text", [
    "* no driver here\n",
    DRIVER.replace(".ends driver", ""),
    DRIVER.replace(".ends driver", "Rstray pad vss 1k\n.ends driver"),
    DRIVER.replace(" sr0 sr1 pad vddq", " sr0 sr1 sr2 pad vddq", 1),
    DRIVER.replace("vss driver_segment w=2", "vss driver_segment_fast w=2", 1),
])
def test_summed_driver_fails_on_a_garbled_driver(tmp_path, monkeypatch, text):
    assert text != DRIVER
    (tmp_path / "driver.sp").write_text(text)
    monkeypatch.setattr(lanedeck.spice, "circuit", lambda name: tmp_path / f"{name}.sp")
    with pytest.raises(ValueError):
        lanedeck.summed_driver(lanedeck.Codes(zpd=0x18C, zpu=0x18C), lanedeck.nrz_streams("q"))


def test_summed_driver_runs_each_groups_segments_of_equal_enables_as_one():
    # 25 units at FFE 8/32 and mid share 40/64: main 19 (12 a, 7 b), post 6 (4 a, 2 b); pull-up 24 units
    zpd, zpu = ternary.leg_code(25, ternary.PULL_DOWN, 8, 40), ternary.leg_code(24, ternary.PULL_UP, 8, 40)
    codes = lanedeck.Codes(zpd=zpd, zpu=zpu, slew=2)
    lines = lanedeck.summed_driver(codes, ("a", "b", "a_post", "b_post"), "pad")
    segments = [line.split() for line in lines]
    assert all(fields[-3] == lanedeck.SEGMENT_SUM and fields[4:6] == ["0", "vdd"] for fields in segments)
    for group, stream in zip(ternary.GROUPS, ("a", "b", "a_post", "b_post")):
        rows = [fields for fields in segments if fields[1] == stream]
        assert sum(copies(fields) for fields in rows) == len(ternary.GROUP_SEGMENTS[group])
        assert sum(weight(fields) for fields in rows) == ternary.GROUP_UNITS[group]
        assert len({tuple(fields[2:4]) for fields in rows}) == len(rows)
        for enable, leg in ((2, zpd), (3, zpu)):
            units = sum(weight(fields) for fields in rows if fields[enable] == "vdd")
            assert units == ternary.leg_units(leg)[group], (group, enable)
    assert len(segments) < 16


def test_summed_driver_keeps_a_lone_segment_as_it_is():
    codes = lanedeck.Codes(zpd=0b1, zpu=0b10, slew=0)
    segments = [line.split() for line in lanedeck.summed_driver(codes, ("a", "b", "a_post", "b_post"), "pad")]
    assert segments[0][:4] == ["Xdriver_main_a0", "a", "vdd", "0"] and segments[0][-2:] == ["w=1", "copies=1"]
    assert segments[1][:4] == ["Xdriver_main_a1", "a", "0", "vdd"] and segments[1][-2:] == ["w=2", "copies=1"]
    assert segments[2][:4] == ["Xdriver_main_a2", "a", "0", "0"] and segments[2][-2:] == ["w=20", "copies=3"]


def test_segment_sum_multiplies_only_the_fixed_size_elements():
    text = lanedeck.spice.circuit("driver_segment").read_text()
    lines = lanedeck.segment_sum(text)
    assert lines[0].startswith(".subckt driver_segment_sum q pden puen sr0 sr1 pad vddq vdd vss")
    assert lines[0].endswith(" copies=1") and lines[-1] == ".ends driver_segment_sum"
    assert "Npull_down pd_mid pd_gate vss vss nmos_slvt l=20n nfin={20*w}" in lines
    assert "Rpull_up pad pu_mid {1000*rscale/w}" in lines
    assert "Npd_pre_n3 pd_gate pden_b vss vss nmos_rvt l=20n nfin=1 m={copies}" in lines
    assert "Npden_b_p pden_b pden vdd vdd pmos_rvt l=20n nfin=1 m={copies}" in lines
    assert "Cpd_gate pd_gate vss {0.15f*cscale} m={copies}" in lines
    multiplied = [line for line in lines[1:-1] if line.endswith(" m={copies}")]
    assert len(multiplied) == 10 + 22 and len(lines) == 40 + 2 + 22 + 2


@pytest.mark.parametrize("text", [
    "* no segment here\n",
    ".subckt driver_segment q pad vss w=1\nXinner q pad vss inverter\n.ends\n",
    ".subckt driver_segment q pad vss w=1\nNa pad q vss vss nmos_rvt l=20n nfin={w} m=2\n.ends\n",
])
def test_segment_sum_fails_where_it_cannot_multiply(text):
    with pytest.raises(ValueError):
        lanedeck.segment_sum(text)


def test_summed_driver_fails_on_a_driver_without_weights(tmp_path, monkeypatch):
    (tmp_path / "driver.sp").write_text(DRIVER.replace("vss driver_segment w=2", "vss driver_segment", 1))
    monkeypatch.setattr(lanedeck.spice, "circuit", lambda name: tmp_path / f"{name}.sp")
    with pytest.raises(ValueError):
        lanedeck.summed_driver(lanedeck.Codes(zpd=0x18C, zpu=0x18C), ("a", "b", "a_post", "b_post"))


@pytest.mark.parametrize("kind", ["lane", "edge"])
def test_pam3_decks_run_the_summed_driver(kind):
    from dilinkscan import pam3deck

    symbols = np.array([2, 0, 1, 2, 1, 0] * 6, dtype=np.int8)
    stimulus = pam3deck.Pam3Stimulus(victim=symbols, aggressors=(symbols, symbols), symbols=len(symbols))
    codes = pam3deck.Pam3Codes(zpd=ternary.leg_code(25, ternary.PULL_DOWN, 8, 40),
                               zpu=ternary.leg_code(24, ternary.PULL_UP, 8, 40), ztt=96, slew=1)
    arguments = (CORNER, stimulus, codes, Timing(), 2e-9, ["v(inp)"], "out.txt")
    deck = pam3deck.lane_deck(*arguments) if kind == "lane" else pam3deck.edge_deck(*arguments, 55e-12)
    segments = [line.split() for line in deck.splitlines() if line.startswith("Xdriver_")]
    assert deck.count(f".subckt {lanedeck.SEGMENT_SUM} ") == 1 and not re.search(r"(?m)^Xdriver ", deck)
    assert [fields[1] for fields in segments] == sorted((fields[1] for fields in segments), key=["qa", "qb", "qpa", "qpb"].index)
    assert sum(copies(fields) for fields in segments) == 16 and sum(weight(fields) for fields in segments) == 60
    assert {fields[6] for fields in segments} == {"pad_tx"}


def test_lane_decks_drive_every_group_from_the_mux_tree():
    timing = Timing()
    victim = np.array([1, 0] * 21, dtype=np.int8)
    stimulus = lanedeck.Stimulus(victim=victim, aggressors=(victim, victim), bits=len(victim))
    codes = lanedeck.Codes(zpd=ternary.leg_code(25, ternary.PULL_DOWN), zpu=ternary.leg_code(24, ternary.PULL_UP), slew=1)
    deck = lanedeck.lane_deck(CORNER, stimulus, codes, timing, 3e-9, ["v(inp)"], "out.txt")
    segments = [line.split() for line in deck.splitlines() if line.startswith("Xdriver")]
    assert {fields[1] for fields in segments} == {"q"}
    assert all(fields[6:10] == ["pad_tx", "vddq_driver", "vdd_driver", "0"] for fields in segments)
    assert sum(copies(fields) for fields in segments) == 16 and sum(weight(fields) for fields in segments) == 60
    assert f".subckt {lanedeck.SEGMENT_SUM} " in deck


def test_edge_deck_starts_the_last_stage_on_the_first_bits():
    timing = Timing()
    victim = np.array([1, 0] + [1, 0] * 20, dtype=np.int8)
    stimulus = lanedeck.Stimulus(victim=victim, aggressors=(victim, victim), bits=len(victim))
    deck = lanedeck.edge_deck(CORNER, stimulus, lanedeck.Codes(), timing, 3e-9, ["v(inp)"], "out.txt", 55e-12)
    assert ".ic v(xthird.a_store)=0.7 v(xthird.b_store)=0" in deck
    assert "delay_line" not in deck and "Xdfe" not in deck


def test_last_stage_inputs_hold_the_last_bit_on_both_phases():
    timing = Timing()
    bits = np.array([1, 1, 0, 1, 1, 0, 0, 1, 0], dtype=np.int8)
    lines = lanedeck.stage3_sources(bits, timing, timing.launch(30))
    even, odd = pwl_points(lines, "bits_even"), pwl_points(lines, "bits_odd")
    for n in range(len(bits), 28):
        points = even if n % 2 == 0 else odd
        assert level_at(points, timing.launch(n) - 1e-12) == bits[-1], f"bit {n}"


def test_clock_pin_deck_loads_the_clocks_as_the_lane_does():
    codes = lanedeck.Codes(delay=64, ztt=96)
    deck = lanedeck.clock_pin_deck(CORNER, {"ep": {"dvt_input": 0.025}}, codes, Timing(), 2.5e-9, ["v(clk_e)"], "pin.txt")
    assert f"Xdelay ck {lanedeck.code_nodes(64, 7)} ckd vdd 0 delay_line" in deck
    assert "Xchannel pad_tx" in deck and "Xdfe ep_p" in deck
    assert deck.count(" slicer ") == 4 and "dvt_input=0.025" in deck
    assert "threshold_dac" not in deck and "Xtree" not in deck


def test_lane_decks_load_all_four_dfe_select_outputs():
    deck = lanedeck.clock_pin_deck(CORNER, {}, lanedeck.Codes(), Timing(), 2.5e-9, ["v(clk_e)"], "pin.txt")
    select = next(line for line in deck.splitlines() if line.startswith("Xdfe"))
    assert select.split()[-7:] == ["d_even", "d_odd", "d_even_lower", "d_odd_lower", "vdd", "0", "dfe_select"]
    for output in ("d_even", "d_odd", "d_even_lower", "d_odd_lower"):
        assert f" {output} vdd_bench 0 bench_load" in deck


METERED = ["Xtree d0 q vdd 0 mux_tree", "Xdriver q a pad_tx vddq vdd 0 driver",
           "Xtermination inp a vddq vdd 0 termination", "Xslicer_ep inp ref clk p n vdd 0 slicer",
           "Xdac_ep c ref_ep vddq vdd 0 threshold_dac", "Rterm_wckt wckt_rx vddq {60*rscale}",
           "Xclock ckd clk_e vdd 0 clock_buffer", "Rterm_agg1 agg1_rx vddq_bench {60*rscale}"]


def test_metered_blocks_move_onto_their_own_rails():
    result = lanedeck.metered(METERED)
    assert result[0] == "Xtree d0 q vdd_serialiser 0 mux_tree"
    assert result[1] == "Xdriver q a pad_tx vddq_driver vdd_driver 0 driver"
    assert result[5] == "Rterm_wckt wckt_rx vddq_clocking {60*rscale}"
    assert result[7] == METERED[7]
    assert "vmeter_driver_vddq vddq vddq_driver 0" in result
    assert "vmeter_clocking_vddq vddq vddq_clocking 0" in result
    assert sum(line.startswith("vmeter_") for line in result) == len(lanedeck.METERS)


def test_metered_fails_on_a_missing_or_unmetered_rail():
    with pytest.raises(ValueError, match="receiver on vddq"):
        lanedeck.metered([line for line in METERED if not line.startswith("Xdac")])
    with pytest.raises(ValueError, match="serialiser on vddq"):
        lanedeck.metered(METERED + ["Xtree_extra a vddq 0 mux_tree"])


def pam3_deck_lines(kind, victim, stop):
    from dilinkscan import pam3deck

    stimulus = pam3deck.Pam3Stimulus(victim=victim, aggressors=(victim, victim), symbols=len(victim))
    arguments = (CORNER, stimulus, pam3deck.Pam3Codes(ztt=96), Timing(), stop, ["v(inp)"], "out.txt")
    deck = pam3deck.lane_deck(*arguments) if kind == "lane" else pam3deck.edge_deck(*arguments, 55e-12)
    return deck.splitlines()


# after MID, LOW the held line drives main a and b low and both post streams high (LOW inverted)
HELD_LOW = {"a": 0, "b": 0, "a_post": 1, "b_post": 1}


def test_pam3_edge_deck_holds_the_last_symbol_on_every_stream():
    timing = Timing()
    victim = np.array([2, 1, 0, 2, 2, 1, 0, 1, 1, 0], dtype=np.int8)
    lines = pam3_deck_lines("edge", victim, timing.launch(30))
    for stream, level in HELD_LOW.items():
        even, odd = pwl_points(lines, f"{stream}_even"), pwl_points(lines, f"{stream}_odd")
        for n in range(len(victim), 28):
            points = even if n % 2 == 0 else odd
            assert level_at(points, timing.launch(n) - 1e-12) == level, f"{stream}, symbol {n}"


def test_pam3_lane_deck_holds_the_last_symbol_on_every_stream():
    victim = np.array([2, 1, 0, 2, 2, 1, 0, 1, 1, 0] * 2, dtype=np.int8)
    lines = pam3_deck_lines("lane", victim, Timing().launch(60))
    for stream, level in HELD_LOW.items():
        for lane in range(8):
            last = pwl_points(lines, f"{stream}_d{lane}")[-1]
            assert (last[1] == "{vdd}") == bool(level), f"{stream} d{lane}"


def test_pam3_deck_streams_fail_when_cut_short():
    from dilinkscan import pam3deck

    victim = np.array([2, 1, 0], dtype=np.int8)
    stimulus = pam3deck.Pam3Stimulus(victim=victim, aggressors=(victim, victim), symbols=3)
    with pytest.raises(ValueError):
        pam3deck.held_streams(stimulus, 2)
    held = pam3deck.held_streams(stimulus, 6)
    assert list(held["a_post"]) == [0, 0, 1, 1, 1, 1] and list(held["b_post"]) == [0, 0, 0, 1, 1, 1]
