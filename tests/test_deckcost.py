import re

import numpy as np
import pytest

from dilinkscan import deckcost, spice

VDD = 0.7


def clock(t, period, delay):
    """A clock of 15 ps ramps between the rails, rising at delay + k period."""
    phase = np.mod(t - delay + period / 4, period) / period
    return VDD * np.clip(np.minimum(phase, 1 - phase) * period / 15e-12 - period / 4 / 15e-12 + 0.5, 0, 1)


def wave(shift_e=0.0, shift_o=0.0, offset=0.0, bump=0.0, step=0.25e-12):
    t = np.arange(0, 2e-9, step)
    inp = 0.45 + 0.1 * np.sin(2 * np.pi * t / 300e-12) + offset
    inp += bump * np.exp(-((t - 1.2e-9) / 2e-12) ** 2)
    return {"time": t, "v(inp)": inp, "v(clk_e)": clock(t, 125e-12, 40e-12 + shift_e),
            "v(clk_o)": clock(t, 125e-12, 102.5e-12 + shift_o)}


def test_clock_shift_is_the_worst_over_both_clocks_in_either_order():
    reference = wave()
    assert deckcost.clock_shift(reference, reference, VDD) == 0.0
    for first, second in ((0.1e-12, 0.03e-12), (0.03e-12, -0.1e-12)):
        candidate = wave(shift_e=first, shift_o=second)
        assert deckcost.clock_shift(reference, candidate, VDD) == pytest.approx(0.1e-12, abs=1e-16)
        assert deckcost.clock_shift(candidate, reference, VDD) == pytest.approx(0.1e-12, abs=1e-16)


def test_clock_shift_fails_where_the_clocks_differ_in_count():
    reference = wave()
    cut = {key: values[:-600] for key, values in reference.items()}
    with pytest.raises(ValueError, match="crosses"):
        deckcost.clock_shift(reference, cut, VDD)
    with pytest.raises(ValueError, match="after"):
        deckcost.clock_shift(reference, reference, VDD, after=3e-9)


def test_inp_change_reads_an_offset_and_a_bump_in_either_order():
    reference = wave()
    shifted = deckcost.inp_change(reference, wave(offset=1e-3), VDD)
    assert shifted["inp_grid_rms"] == pytest.approx(1e-3, rel=1e-6)
    assert shifted["inp_clocks_worst"] == pytest.approx(1e-3, rel=1e-6)
    bumped = wave(bump=-0.3e-3)
    for first, second in ((reference, bumped), (bumped, reference)):
        figures = deckcost.inp_change(first, second, VDD)
        assert figures["inp_grid_worst"] == pytest.approx(0.3e-3, rel=1e-3)
        assert figures["inp_grid_rms"] < 0.02e-3


def test_inp_change_samples_between_time_points():
    coarse = deckcost.inp_change(wave(), wave(step=0.5e-12), VDD)
    assert coarse["inp_grid_worst"] < 1e-6


def test_variant_adds_options_and_sets_the_largest_step():
    lines = ["title", ".option rshunt=1e10", *spice.transient(1e-9, ["v(inp)"], "wave.txt")]
    text = "\n".join(lines) + "\n"
    plain = deckcost.variant(text).splitlines()
    assert plain[:-1] == lines[:lines.index("run") + 1] + ["rusage all"] + lines[lines.index("run") + 1:-1]
    changed = deckcost.variant(text, [".options klu", ".options method=gear"], "2p").splitlines()
    assert ".tran 0.5p 1000.000p 0 2p" in changed and ".tran 0.5p 1000.000p 0 1p" not in changed
    assert (changed.index(".options klu") < changed.index(".options method=gear") < changed.index(".save v(inp)")
            < changed.index(".tran 0.5p 1000.000p 0 2p"))


def test_variant_fails_without_a_single_transient():
    with pytest.raises(ValueError, match="tran"):
        deckcost.variant("title\n.save v(a)\n.control\nrun\n.endc\n")
    with pytest.raises(ValueError, match="largest step"):
        deckcost.variant("title\n.save v(a)\n.tran 1p 10p\n.control\nrun\n.endc\n", largest_step="2p")
    with pytest.raises(ValueError, match="save"):
        deckcost.variant("title\n.tran 1p 10p 0 1p\n.control\nrun\n.endc\n")


def test_corner_files_follow_the_locked_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    corner = deckcost.corner_files("ss", tmp_path)
    header = (tmp_path / "header.spice").read_text().splitlines()
    assert ".include /kit/asap7/models/ngspice/7nm_SS.pm" in header and ".temp 105" in header
    assert ".param vdd=0.665" in header and ".param rscale=1.15" in header
    assert any(line.startswith(".option seed=1 reltol=") for line in header)
    assert corner["vdd"] == 0.665 and "osdi '/kit/asap7/models/osdi/bsimcmg.osdi'" in corner["spiceinit"]
    assert ".subckt slicer " in (tmp_path / "cells.spice").read_text()
    with pytest.raises(ValueError, match="corner"):
        deckcost.corner_files("fs", tmp_path)


def test_decks_are_the_benches_own(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    corner = deckcost.corner_files("tt", tmp_path)
    assert corner["header"] == str((tmp_path / "header.spice").resolve())
    for kind in deckcost.KINDS:
        text = deckcost.deck(kind, corner, stop_ui=40)
        assert f".include {corner['header']}" in text and re.search(r"(?m)^\.tran 0\.5p \S+ 0 1p$", text)
    with pytest.raises(ValueError, match="kind"):
        deckcost.deck("pin", corner)
