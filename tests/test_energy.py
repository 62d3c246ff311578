from dataclasses import replace

import numpy as np
import pytest

from dilinkscan import characterise, dbi, model
from dilinkscan.lanedeck import UI

CURRENT = 7e-3
VDDQ = 0.7
# one line sending 0 for one UI
LINE_UI = CURRENT * VDDQ * UI


def supply(high=0.0, capacitance=(200e-15, 300e-15), swing=(0.4, 0.5)):
    return model.LineSupply(vddq=VDDQ, low_current=CURRENT, high_current=high, swing=swing, capacitance=capacitance)


def per_bit(data, inversion, line_supply=None):
    return model.byte_energy(model.sent_lines(np.asarray(data), inversion), line_supply or supply(), UI)


def test_all_ones_draw_no_static_energy():
    ones = np.ones((64, 8), dtype=np.int8)
    for inversion in (True, False):
        energy = per_bit(ones, inversion)
        assert energy.static == 0.0 and energy.switching == 0.0 and energy.zero_fraction == 0.0
    leaky = per_bit(ones, True, supply(high=1e-6))
    assert leaky.static == pytest.approx(9 * 64 * 1e-6 * VDDQ * UI)


def test_all_zeros_draw_eight_lines_without_inversion_and_dbi_alone_with_it():
    zeros = np.zeros((64, 8), dtype=np.int8)
    off = per_bit(zeros, False)
    assert off.lines == 8 and off.transitions == 0
    assert off.static == pytest.approx(8 * 64 * LINE_UI, rel=1e-12)
    assert off.per_bit == pytest.approx(LINE_UI, rel=1e-12)
    on = per_bit(zeros, True)
    assert on.lines == 9 and on.transitions == 0
    assert on.static == pytest.approx(64 * LINE_UI, rel=1e-12)
    assert on.per_bit == pytest.approx(LINE_UI / 8, rel=1e-12)
    assert on.zero_fraction == pytest.approx(1 / 9)


def test_one_zero_a_ui_is_the_same_either_way():
    # a single zero is never inverted, and DBI stays high
    data = np.ones((40, 8), dtype=np.int8)
    data[:, 3] = 0
    on, off = per_bit(data, True), per_bit(data, False)
    assert on.static == pytest.approx(off.static) == pytest.approx(40 * LINE_UI)


def test_inversion_saves_static_energy_on_random_data():
    data = np.random.default_rng(5).integers(0, 2, (20000, 8))
    on, off = per_bit(data, True), per_bit(data, False)
    assert off.zero_fraction == pytest.approx(0.5, abs=0.01)
    lines = model.sent_lines(data, True)
    assert (lines.shape[1] - lines.sum(axis=1)).max() <= dbi.MOST_ZEROS
    # zeros a UI fall from 4 to 837/256 over nine lines, the DBI line's own zeros included
    assert on.zeros / on.uis == pytest.approx(837 / 256, rel=0.01)
    assert on.static / off.static == pytest.approx(837 / 1024, rel=0.02)


def test_each_transition_costs_half_of_c_dv_squared_at_each_pad():
    assert supply().transition_energy == pytest.approx(0.5 * (200e-15 * 0.16 + 300e-15 * 0.25), rel=1e-12)
    data = np.zeros((50, 8), dtype=np.int8)
    data[1::2] = 1
    energy = per_bit(data, False)
    assert energy.transitions == 8 * 49 and energy.transitions_per_ui == pytest.approx(49 / 50)
    assert energy.switching == pytest.approx(8 * 49 * 53.5e-15, rel=1e-12)
    assert energy.static == pytest.approx(8 * 25 * LINE_UI, rel=1e-12)


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        model.byte_energy(np.full((4, 8), 2), supply(), UI)
    with pytest.raises(ValueError):
        model.byte_energy(np.zeros(8), supply(), UI)


LOG = """Circuit: dilinkscan line supply at tt
line_supply low 0.00694952 0.261203 0.279408
line_supply high 1.29545E-06 0.699961 0.699963
pad_admittance low 0.000142775 0.000148366
pad_admittance high 0.00013824 0.000148366
"""


def test_supply_from_the_deck_log():
    found = model.parse_supply(LOG, 0.7)
    assert found.low_current == pytest.approx(6.94952e-3)
    assert found.high_current == pytest.approx(1.29545e-6)
    assert found.swing == pytest.approx((0.438758, 0.420555))
    omega = 2 * np.pi * model.PROBE_FREQUENCY
    assert found.capacitance == pytest.approx(((0.000142775 + 0.00013824) / 2 / omega, 0.000148366 / omega))
    assert 220e-15 < found.capacitance[0] < 230e-15
    reordered = "\n".join(reversed(LOG.splitlines()))
    assert model.parse_supply(reordered, 0.7) == found


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("line_supply high", "line_supply hi"),
    LOG.replace("pad_admittance low 0.000142775 0.000148366\n", ""),
    LOG + "line_supply low 0.007 0.26 0.28\n",
    LOG.replace("0.261203", "0.26.1203"),
    LOG.replace("0.00694952", "nan"),
    LOG.replace("0.00694952", "-0.00694952"),
    # states swapped: the line would draw its current sending 1
    LOG.replace("line_supply low", "line_supply x").replace("line_supply high", "line_supply low")
       .replace("line_supply x", "line_supply high"),
    LOG.replace("0.000148366", "-0.000148366"),
])
def test_missing_or_garbled_supply_log_fails(log):
    with pytest.raises(ValueError):
        model.parse_supply(log, 0.7)


# leg codes of 25 and 24 units, split 13 and 12 on the main groups
CODES = {"zpd": 0x18D, "zpu": 0x18C, "ztt": 96, "slew": 1}


def characterisation(codes):
    synthetic = characterise.synthetic()
    return replace(synthetic, extra={} if codes is None else {"codes": codes})


def test_codes_come_from_the_characterisation():
    assert model.line_codes(characterisation(dict(CODES))) == CODES
    corner = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice"}
    deck = model.supply_deck(corner, CODES)
    assert ("Xdriver data data data data vdd 0 vdd vdd 0 0 0 vdd vdd 0 0 0 0 0 0 0 "
            "0 0 vdd vdd 0 0 0 vdd vdd 0 0 0 0 0 0 0 vdd 0 pad_tx vddq vdd 0 driver") in deck
    assert ("Xdriver_probe data data data data vdd 0 vdd vdd 0 0 0 vdd vdd 0 0 0 0 0 0 0 "
            "0 0 vdd vdd 0 0 0 vdd vdd 0 0 0 0 0 0 0 vdd 0 probe_tx vddq_probe vdd 0 driver") in deck
    assert "Xtermination inp 0 0 0 0 0 vdd vdd 0 vddq vdd 0 termination" in deck
    assert "Xchannel pad_tx agg1_tx agg2_tx wckt_tx wckc_tx inp agg1_rx agg2_rx wckt_rx wckc_rx 0 channel" in deck
    assert "channel.sp" in deck and "option noopiter" in deck


@pytest.mark.parametrize("codes", [None, "397", {"zpu": 396, "ztt": 96, "slew": 1}, dict(CODES, zpd=1 << 16),
                                   dict(CODES, slew=4), dict(CODES, ztt=-1), dict(CODES, zpu="396"),
                                   dict(CODES, zpd=397.0), dict(CODES, slew=True), dict(CODES, ztt=256)])
def test_missing_or_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        model.line_codes(characterisation(codes))


def test_report_prints_both_figures_after_their_counts(capsys):
    data = np.zeros((64, 8), dtype=np.int8)
    energies = {inversion: per_bit(data, inversion) for inversion in (True, False)}
    model.energy_report(supply(), energies)
    printed = capsys.readouterr().out.splitlines()
    figures = {text.split(" = ")[0]: float(text.split(" = ")[1]) for text in printed if not text.startswith("#")}
    assert figures == {"energy_pj_per_bit": pytest.approx(LINE_UI / 8 * 1e12, abs=1e-4),
                       "energy_dbi_off_pj_per_bit": pytest.approx(LINE_UI * 1e12, abs=1e-4)}
    for index, text in enumerate(printed):
        if not text.startswith("#"):
            assert "zeros" in printed[index - 1] and "transitions a line a UI" in printed[index - 1]
    assert "zeros 0.1111 of line UIs" in "\n".join(printed)
