import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dilinkscan import characterise, lanedeck, pam3deck, spice, ternary
from dilinkscan.lanedeck import UI, Codes, Stimulus, Timing
from dilinkscan.pam3deck import Pam3Codes, Pam3Stimulus
from dilinkscan.prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ("mux_stage1", "mux_stage2", "mux_stage3", "driver_segment", "termination_segment", "pad", "slicer",
         "threshold_dac", "dfe_select", "wck_receiver", "delay_line", "clock_buffer", "zq_calibration",
         "tx_clock_buffer")
CORNERS = {
    "tt": dict(process="tt", vdd=0.7, temp=25, vddq=0.7, rscale=1.0, cscale=1.0),
    "ss_cold": dict(process="ss", vdd=0.665, temp=0, vddq=0.665, rscale=1.15, cscale=1.15),
    "ff_passives_high": dict(process="ff", vdd=0.735, temp=0, vddq=0.735, rscale=1.15, cscale=1.15),
}
# eight bench WCK phases across 2 UI
PHASES = [k * 2 * UI / 8 for k in range(8)]
STOP = 3e-9
FAILED = re.compile(r"(could not be simulated|simulation\(s\) aborted|timestep too small|dc solution failed -?\s*$"
                    r"|^error\b)", re.IGNORECASE | re.MULTILINE)


# corner files as signoff writes them for a command bench

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
OSDI = KIT / "osdi" / "bsimcmg.osdi"


def corner_files(folder, name):
    values = CORNERS[name]
    card = KIT / "ngspice" / f"7nm_{values['process'].upper()}.pm"
    for path in (card, OSDI):
        assert path.is_file(), f"kit file {path} missing"
    folder.mkdir(parents=True, exist_ok=True)
    header = [f"* {name}", f".include {card}", ".option seed=1 reltol=1e-3", f".temp {values['temp']}"]
    header += [f".param {key}={values[key]}" for key in ("vdd", "vddq", "rscale", "cscale")] + [".param wire=1"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("\n".join(spice.circuit(cell).read_text() for cell in CELLS))
    return {"corner": values["process"], "vdd": values["vdd"], "vddq": values["vddq"],
            "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice")}


def fixture_codes(corner):
    extra = json.loads((CASES / f"plant_{corner}.json").read_text())["extra"]
    return extra["zq_units"], extra["codes"]


# operating point of a deck

def operating_point_deck(deck):
    """The deck with its transient swapped for an operating point, every node written out."""
    body = deck[:deck.index(".save")]
    return body + "\n".join([".control", "set num_threads=1", "op", "print all > op.txt", ".endc", ".end", ""])


def operating_point(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(operating_point_deck(deck))
    # ngspice loads the kit's models from a .spiceinit in the folder it runs in
    (folder / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {OSDI}\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice exit {result.returncode} in {folder}"
    match = FAILED.search(log)
    assert match is None, f"'{match.group(0).strip()}' in the log of {folder}"
    output = folder / "op.txt"
    assert output.is_file(), f"no operating point written in {folder}"
    values = {}
    for line in output.read_text().splitlines():
        fields = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if fields:
            values[fields.group(1).lower()] = float(fields.group(2))
    return values


def check_solved(values, folder, nodes=("ck", "ckd", "clk_e", "clk_o", "inp")):
    for node in nodes:
        assert node in values, f"{node} missing from the operating point in {folder}"
    bad = sorted(name for name, value in values.items() if not math.isfinite(value))
    assert not bad, f"{len(bad)} of {len(values)} values not finite in {folder}, first {bad[:5]}"


# decks

def pin_deck(corner, codes, phase):
    codes = Codes(threshold=(32, 32, 32, 32), delay=characterise.PIN_CODE, zpd=codes["zpd"], zpu=codes["zpu"],
                  ztt=codes["ztt"], slew=codes["slew"])
    return lanedeck.clock_pin_deck(corner, characterise.slicer_mismatch(), codes, Timing(wck_rise=phase),
                                   characterise.PIN_STOP, ["v(clk_e)"], "pin.txt")


def nrz_lane_deck(corner, codes, phase):
    codes = Codes(threshold=(32, 32, 32, 32), delay=characterise.PIN_CODE, zpd=codes["zpd"], zpu=codes["zpu"],
                  ztt=codes["ztt"], slew=codes["slew"])
    bits = 48
    victim = np.concatenate([np.ones(16, dtype=np.int8), prbs(7, bits - 16)])
    stimulus = Stimulus(victim=victim, aggressors=(prbs(9, bits), prbs(11, bits)), bits=bits,
                        mismatch=characterise.slicer_mismatch())
    return lanedeck.lane_deck(corner, stimulus, codes, Timing(wck_rise=phase), STOP, ["v(inp)"], "lane.txt")


def pam3_lane_deck(corner, units, phase):
    weight, share = 8, 32
    codes = Pam3Codes(delay=characterise.PIN_CODE, ztt=units["termination"],
                      zpd=ternary.leg_code(units["pull_down"], ternary.PULL_DOWN, weight, share),
                      zpu=ternary.leg_code(units["pull_up"], ternary.PULL_UP, weight, share), slew=1)
    generator = np.random.default_rng(5)
    symbols = 32
    victim = np.concatenate([np.full(12, ternary.HIGH), generator.integers(0, 3, symbols - 12)]).astype(np.int8)
    aggressors = tuple(generator.integers(0, 3, symbols).astype(np.int8) for _ in range(2))
    stimulus = Pam3Stimulus(victim=victim, aggressors=aggressors, symbols=symbols,
                            mismatch=characterise.slicer_mismatch())
    return pam3deck.lane_deck(corner, stimulus, codes, Timing(wck_rise=phase), STOP, ["v(inp)"], "lane.txt")


# tests

def test_phases_span_two_ui_with_distinct_wck_starts():
    assert len(PHASES) == 8 and PHASES[0] == 0.0 and PHASES[-1] < 2 * UI
    starts = {tuple(lanedeck.wck_sources(Timing(wck_rise=phase), STOP)) for phase in PHASES}
    assert len(starts) == 8


def test_every_deck_holds_ck_for_its_operating_point_alone():
    corner = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 0.7, "vddq": 0.7}
    units, codes = fixture_codes("tt")
    for deck in (pin_deck(corner, codes, 0.0), nrz_lane_deck(corner, codes, 0.0), pam3_lane_deck(corner, units, 0.0)):
        holds = re.findall(r"^Bhold_ck ck vdd_bench I=\(v\(ck\)-v\(vdd_bench\)\)/100\*max\(0,1-time/0\.5p\)$",
                           deck, re.MULTILINE)
        assert len(holds) == 1
        assert len(re.findall(r"^\.option noopiter$", deck, re.MULTILINE)) == 1


@pytest.mark.parametrize("ck, expected", [(True, True), (False, False)])
def test_chain_levels_follow_ck_through_the_delay_line_and_clock_buffer(ck, expected):
    delay = f"Xdelay ck {lanedeck.code_nodes(64, 7)} ckd vdd 0 delay_line"
    clock = "Xclock ckd clk_e clk_eb clk_o clk_ob vdd 0 clock_buffer"
    known = {"ck": ck}
    inner = lanedeck.chain_levels(delay, known)
    # two input inverters, stages n1 to n34 and two output inverters
    assert inner["xdelay.in1"] is (not expected) and inner["xdelay.n0"] is expected
    assert inner["xdelay.n1"] is (not expected) and inner["xdelay.n34"] is expected
    assert known["ckd"] is expected and not any(node.startswith("xdelay.p") for node in inner)
    buffer = lanedeck.chain_levels(clock, known)
    assert buffer["xclock.odd_1"] is expected and buffer["xclock.even_1"] is (not expected)
    assert (known["clk_e"], known["clk_eb"], known["clk_o"], known["clk_ob"]) == (expected, not expected,
                                                                                    not expected, expected)


def test_chain_levels_refuse_a_wrong_port_count():
    with pytest.raises(ValueError, match="ports"):
        lanedeck.chain_levels("Xclock ckd clk_e clk_eb clk_o vdd 0 clock_buffer", {"ckd": True})


def test_wck_path_starts_its_chains_at_the_rails_of_ck_high():
    lines = lanedeck._wck_path(Codes(delay=64))
    guesses = dict(re.findall(r"v\((\S+?)\)=(\S+)", next(line for line in lines if line.startswith(".nodeset"))))
    assert guesses["ckd"] == "{vdd}" and guesses["clk_e"] == "{vdd}" and guesses["clk_o"] == "0"
    assert guesses["xdelay.n1"] == "0" and guesses["xdelay.n2"] == "{vdd}"
    assert not any(node.startswith("xwck_receiver") or node == "ck" for node in guesses)


def test_failed_solve_and_nan_nodes_fail():
    log = ("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
           "Error: Transient op failed, timestep too small\n\n"
           "Error: The operating point could not be simulated successfully.\n")
    assert FAILED.search(log) is not None
    assert FAILED.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") is None
    with pytest.raises(AssertionError, match="not finite"):
        check_solved({"ck": 0.7, "ckd": math.nan, "clk_e": 0.7, "clk_o": 0.0, "inp": 0.7}, "deck")
    with pytest.raises(AssertionError, match="missing"):
        check_solved({"ck": 0.7, "clk_e": 0.7, "clk_o": 0.0, "inp": 0.7}, "deck")


def test_ngspice_failure_is_caught(tmp_path):
    corner = corner_files(tmp_path / "files", "tt")
    deck = pin_deck(corner, fixture_codes("tt")[1], 0.0).replace("Xdelay ck", "Xdelay missing_node ck", 1)
    with pytest.raises(AssertionError):
        check_solved(operating_point(deck, tmp_path / "broken"), tmp_path / "broken")


def test_bench_wck_starts_at_mid_level_at_every_phase():
    for phase in PHASES:
        lines = lanedeck.wck_sources(Timing(wck_rise=phase), STOP)
        for name in ("wckt", "wckc"):
            text = "\n".join(lines)
            first = re.search(rf"^V{name} \S+ 0 PWL\(\n\+ (\S+) (\S+)$", text, re.MULTILINE)
            assert first.groups() == ("0.000p", "{vddq/2}")


@pytest.mark.parametrize("phase", PHASES)
def test_pin_and_nrz_lane_decks_find_their_operating_point_at_every_wck_phase(tmp_path, phase):
    corner = corner_files(tmp_path / "files", "tt")
    codes = fixture_codes("tt")[1]
    for name, deck in (("pin", pin_deck(corner, codes, phase)), ("nrz", nrz_lane_deck(corner, codes, phase))):
        check_solved(operating_point(deck, tmp_path / name), tmp_path / name)


# The PAM3 lane deck's operating point takes about 20 CPU-s, so it runs at two phases whose first
# WCK_t edges go opposite ways
@pytest.mark.parametrize("phase", [PHASES[0], PHASES[4]])
def test_pam3_lane_deck_finds_its_operating_point(tmp_path, phase):
    corner = corner_files(tmp_path / "files", "tt")
    check_solved(operating_point(pam3_lane_deck(corner, fixture_codes("tt")[0], phase), tmp_path / "pam3"),
                 tmp_path / "pam3")


@pytest.mark.parametrize("condition, fixture", [("ss_cold", "ss"), ("ff_passives_high", "ff")])
def test_clock_pin_deck_finds_its_operating_point_at_the_cold_crossings(tmp_path, condition, fixture):
    corner = corner_files(tmp_path / "files", condition)
    check_solved(operating_point(pin_deck(corner, fixture_codes(fixture)[1], PHASES[3]), tmp_path / "pin"),
                 tmp_path / "pin")
