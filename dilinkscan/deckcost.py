"""Development runs of the large decks outside signoff, to weigh a solver or time-step change by what it moves."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from dilinkscan import characterise, lane, measure, model, pam3eye, pam3lane, spice, ternary, training, waveform
from dilinkscan.lanedeck import UI, Codes, Timing, edge_deck, lane_deck
from dilinkscan.pam3deck import Pam3Codes
from dilinkscan.pam3deck import edge_deck as pam3_edge_deck
from dilinkscan.pam3deck import lane_deck as pam3_lane_deck
from dilinkscan.prbs import prbs

CONFIGURATION = spice.ROOT / "signoff" / "dilinkscan.toml"
LIMITS = spice.ROOT / "signoff" / "dilinkscan.limits.toml"
KINDS = ("edges", "pam3_edges", "lane", "pam3_lane")
CLOCKS = ("v(clk_e)", "v(clk_o)")
EDGE_SAVES = ("v(inp)",) + CLOCKS
# threshold and delay codes of the lane decks, about where the training puts them at tt
LANE_CODES = ((42, 21, 39, 24), 44)
PAM3_LANE_CODES = ((40, 24, 40, 24), 44)
GRID_STEP = UI / characterise.EDGE_SPU
OUTPUT = "wave.txt"


# the corner as signoff would hand it over

def corner_record(name):
    """One corner of the locked rows, with the configuration's [spice] table beside it."""
    limits = tomllib.loads(LIMITS.read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise ValueError(f"no corner {name!r} in {LIMITS.name}")
    return corners[name], tomllib.loads(CONFIGURATION.read_text())


def corner_files(name, folder):
    """Header, cell netlist and .spiceinit text of one corner, the files in folder; the corner as a bench sees it."""
    corner, configuration = corner_record(name)
    parameters = corner["params"]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise spice.SimulationError("PDK_ROOT is not set")
    # the deck runs in its own folder, so it includes these by absolute path
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {name}, as signoff's header",
        f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
        f".option seed=1 {configuration['spice']['options']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        *(f".param {key}={value}" for key, value in parameters.items()),
    ]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(spice.circuit(cell).read_text() + "\n" for cell in configuration["library"]["cells"]))
    osdi = [path.replace("$PDK_ROOT", pdk) for path in configuration["spice"]["osdi"]]
    return {"corner": name, "header": str(header), "netlist": str(netlist), "vdd": float(corner["vdd"]),
            "vddq": float(parameters["vddq"]), "spiceinit": "\n".join(
                ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                 *(f"osdi '{path}'" for path in osdi)]) + "\n"}


def zq_units(name):
    """The ZQ result on the fixture's replica tables of the corner."""
    record = characterise.Characterisation.from_json(spice.ROOT / "tests" / "cases" / f"plant_{name}.json")
    return training.zq_calibrate(training.table_compare(record.zq))


# decks

def deck(kind, corner, stop_ui=None):
    """One large deck as its bench builds it, at the fixture's ZQ codes; stop_ui cuts it after that many UI."""
    timing = Timing()
    calibrated = zq_units(corner["corner"])
    mismatch = characterise.slicer_mismatch()
    if kind in ("edges", "lane"):
        threshold, delay = LANE_CODES if kind == "lane" else ((32,) * 4, characterise.PIN_CODE)
        codes = Codes(threshold=threshold, delay=delay, **characterise.zq_codes(calibrated))
        if kind == "edges":
            stimulus = characterise.edge_stimulus(mismatch)
            stop = timing.launch(stimulus.bits + characterise.EDGE_TAIL_UI) + 2 * UI
        else:
            stimulus = lane.lane_stimulus(mismatch, prbs(7, 152))
            stop = timing.launch(stimulus.bits) + 12 * UI
    elif kind in ("pam3_edges", "pam3_lane"):
        weight, share = pam3lane.FFE_WEIGHT, pam3lane.MID_SHARE[corner["corner"]]
        threshold, delay = PAM3_LANE_CODES if kind == "pam3_lane" else ((32,) * 4, characterise.PIN_CODE)
        codes = Pam3Codes(threshold=threshold, delay=delay, ztt=calibrated.ztt,
                          zpd=ternary.leg_code(calibrated.zpd_units, ternary.PULL_DOWN, weight, share),
                          zpu=ternary.leg_code(calibrated.zpu_units, ternary.PULL_UP, weight, share),
                          slew=training.slew_setting(calibrated.slew_units))
        if kind == "pam3_edges":
            stimulus = pam3lane.edge_stimulus(mismatch)
            stop = timing.launch(stimulus.symbols + pam3lane.EDGE_TAIL_UI) + 2 * UI
        else:
            stimulus = pam3lane.lane_stimulus(mismatch, pam3lane.neighbour_symbols(7, 268, 3))
            stop = timing.launch(stimulus.symbols) + pam3lane.TAIL_UI * UI
    else:
        raise ValueError(f"deck kind {kind!r} is not one of {', '.join(KINDS)}")
    if stop_ui is not None:
        stop = min(stop, timing.launch(stop_ui))
        # the lane decks build their sources from the whole stimulus, so a piece carries that much of it
        if kind == "lane":
            stimulus = replace(stimulus, victim=stimulus.victim[:stop_ui], bits=min(stimulus.bits, stop_ui),
                               aggressors=tuple(line[:stop_ui] for line in stimulus.aggressors))
        elif kind == "pam3_lane":
            stimulus = replace(stimulus, victim=stimulus.victim[:stop_ui], symbols=min(stimulus.symbols, stop_ui),
                               aggressors=tuple(line[:stop_ui] for line in stimulus.aggressors))

    if kind == "edges":
        return edge_deck(corner, stimulus, codes, timing, stop, EDGE_SAVES, OUTPUT, characterise.EDGE_CLOCK_RISE)
    if kind == "pam3_edges":
        return pam3_edge_deck(corner, stimulus, codes, timing, stop, EDGE_SAVES, OUTPUT, characterise.EDGE_CLOCK_RISE)
    if kind == "lane":
        return lane_deck(corner, stimulus, codes, timing, stop, lane.SAVES, OUTPUT)
    return pam3_lane_deck(corner, stimulus, codes, timing, stop, pam3lane.SAVES, OUTPUT)


def variant(text, options=(), largest_step=None):
    """The deck with options ahead of its transient and, if given, another largest time step."""
    lines = text.splitlines()
    transient = [index for index, line in enumerate(lines) if line.startswith(".tran ")]
    if len(transient) != 1:
        raise ValueError(f"{len(transient)} .tran lines in the deck")
    index = transient[0]
    if largest_step is not None:
        fields = lines[index].split()
        if len(fields) != 5:
            raise ValueError(f"transient line {lines[index]!r} gives no largest step")
        lines[index] = " ".join(fields[:4] + [largest_step])
    saves = [i for i, line in enumerate(lines) if line.startswith(".save ")]
    if len(saves) != 1 or "run" not in lines:
        raise ValueError("the deck has no single .save line or no run command")
    lines[saves[0]:saves[0]] = list(options)
    # ngspice's counts of time points and iterations, into the log
    run = lines.index("run")
    lines.insert(run + 1, "rusage all")
    return "\n".join(lines) + "\n"


STATISTICS = {"timepoints": re.compile(r"^Transient timepoints = (\d+)", re.MULTILINE),
              "iterations": re.compile(r"^Transient iterations = (\d+)", re.MULTILINE),
              "rejected": re.compile(r"^Rejected timepoints = (\d+)", re.MULTILINE),
              "solver": re.compile(r"^Using (.+) as Direct Linear Solver", re.MULTILINE)}


def run(text, corner, folder, name):
    """Run one deck with the corner's .spiceinit; its CPU seconds and ngspice's counts."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corner["spiceinit"])
    log = spice.run(text, folder, name, [OUTPUT], timeout=4 * 3600).read_text(errors="replace")
    counts = {}
    for key, pattern in STATISTICS.items():
        found = pattern.search(log)
        if not found:
            raise spice.SimulationError(f"{folder / name}.log has no {key}")
        counts[key] = found.group(1) if key == "solver" else int(found.group(1))
    counts["cpu_seconds"] = spice.CPU_SECONDS[str(folder / name)]
    return counts


# what a change moves

def clock_shift(reference, candidate, vdd, after=0.0):
    """Worst shift in seconds of any clk_e or clk_o crossing of mid-supply after `after`, either direction."""
    worst = 0.0
    for node in CLOCKS:
        for direction in ("rise", "fall"):
            first = measure.crossings(reference["time"], reference[node], vdd / 2, direction)
            second = measure.crossings(candidate["time"], candidate[node], vdd / 2, direction)
            if len(first) != len(second) or len(first) == 0:
                raise ValueError(f"{node} crosses {len(first)} and {len(second)} times ({direction})")
            kept = first > after
            if not np.any(kept):
                raise ValueError(f"{node} has no {direction} crossing after {after:g} s")
            worst = max(worst, float(np.abs(second[kept] - first[kept]).max()))
    return worst


def inp_change(reference, candidate, vdd, after=0.0):
    """v(inp) of candidate less reference in volts, rms and worst, at the reference's clock rises and on a grid."""
    rises = np.sort(np.concatenate([measure.crossings(reference["time"], reference[node], vdd / 2, "rise")
                                    for node in CLOCKS]))
    end = min(reference["time"][-1], candidate["time"][-1])
    instants = rises[(rises > after) & (rises <= end)]
    grid = np.arange(after, end, GRID_STEP)
    figures = {}
    for label, times in (("clocks", instants), ("grid", grid)):
        if len(times) == 0:
            raise ValueError(f"no {label} instants after {after:g} s")
        difference = (measure.sample(candidate["time"], candidate["v(inp)"], times)
                      - measure.sample(reference["time"], reference["v(inp)"], times))
        figures[f"inp_{label}_rms"] = float(np.sqrt(np.mean(difference ** 2)))
        figures[f"inp_{label}_worst"] = float(np.abs(difference).max())
    return figures


def nrz_fit(wave, corner):
    """The NRZ edges of an edge deck, and the model's eye at 1e-12 on the corner's fixture with them."""
    timing = Timing()
    victim, aggressors = characterise.solve_edges(wave, characterise.edge_stimulus(characterise.slicer_mismatch()),
                                                  timing)
    fixture = characterise.Characterisation.from_json(spice.ROOT / "tests" / "cases" / f"plant_{corner}.json")
    return replace(fixture, spu=characterise.EDGE_SPU, victim=victim, aggressors=aggressors)


def pam3_fit(wave, corner):
    """The PAM3 edges of a PAM3 edge deck on the corner's fixture, at the fixture's samples a UI."""
    share = pam3lane.MID_SHARE[corner]
    section = pam3lane.solve_edges(wave, pam3lane.edge_stimulus(characterise.slicer_mismatch()), Timing(),
                                   pam3lane.FFE_WEIGHT, share)
    fixture = characterise.Characterisation.from_json(spice.ROOT / "tests" / "cases" / f"plant_{corner}.json")
    return replace(fixture, pam3=section.resampled(fixture.spu))


def fit_change(kind, corner, reference, candidate):
    """Residual and eye heights at 1e-12 of both runs' edges, at the codes that the reference's model trains."""
    if kind == "edges":
        records = [nrz_fit(wave, corner) for wave in (reference, candidate)]
        codes, _ = model.train_codes(records[0].resampled(25))
        if codes is None:
            raise ValueError("the training rule found no codes on the reference's edges")
        eyes = [model.byte_eye(record, codes, True) for record in records]
        return {"residual": [record.victim.residual_rms for record in records],
                "height": [eye.worst("height").height for eye in eyes],
                "noiseless_height": [eye.worst("noiseless_height").noiseless_height for eye in eyes]}
    if kind == "pam3_edges":
        records = [pam3_fit(wave, corner) for wave in (reference, candidate)]
        codes = pam3eye.reference_codes(records[0])
        if codes is None:
            raise ValueError("the PAM3 training rule found no codes on the reference's edges")
        eyes = [pam3eye.estimate(record, codes) for record in records]
        return {"residual": [record.pam3.residual_rms for record in records],
                "height": [eye.height for eye in eyes], "noiseless_height": [eye.noiseless_height for eye in eyes]}
    raise ValueError(f"{kind} decks give no edges")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run", help="build and run one large deck")
    running.add_argument("kind", choices=KINDS)
    running.add_argument("corner")
    running.add_argument("folder", type=Path)
    running.add_argument("name")
    running.add_argument("--option", action="append", default=[], help="a line such as '.options klu'")
    running.add_argument("--step", help="largest time step, such as 2p")
    running.add_argument("--stop-ui", type=int)
    comparing = commands.add_parser("compare", help="what a run moves against a reference run")
    comparing.add_argument("kind", choices=KINDS)
    comparing.add_argument("corner")
    comparing.add_argument("reference", type=Path)
    comparing.add_argument("candidate", type=Path)
    comparing.add_argument("--after", type=float, default=0.0, help="compare from this time in seconds")
    comparing.add_argument("--eye", action="store_true", help="also the edge fit and the eye at 1e-12")
    arguments = parser.parse_args(argv)

    if arguments.command == "run":
        corner = corner_files(arguments.corner, arguments.folder / arguments.name)
        text = variant(deck(arguments.kind, corner, arguments.stop_ui), arguments.option, arguments.step)
        counts = run(text, corner, arguments.folder, arguments.name)
        print(f"{arguments.kind} at {arguments.corner}, {arguments.name}: {counts['cpu_seconds']:.1f} CPU-s, "
              f"{counts['timepoints']} time points ({counts['rejected']} rejected), {counts['iterations']} "
              f"iterations, {counts['solver']}")
        return 0

    vdd = float(corner_record(arguments.corner)[0]["vdd"])
    waves = [waveform.read_wrdata(folder / OUTPUT) for folder in (arguments.reference, arguments.candidate)]
    print(f"clock crossings: worst shift {clock_shift(*waves, vdd, arguments.after) * 1e12:.4f} ps")
    figures = inp_change(*waves, vdd, arguments.after)
    print(f"v(inp) at the clock rises: {figures['inp_clocks_rms'] * 1e3:.4f} mV rms, "
          f"{figures['inp_clocks_worst'] * 1e3:.4f} mV worst; on a {GRID_STEP * 1e12:.1f} ps grid: "
          f"{figures['inp_grid_rms'] * 1e3:.4f} mV rms, {figures['inp_grid_worst'] * 1e3:.4f} mV worst")
    if arguments.eye:
        fits = fit_change(arguments.kind, arguments.corner, *waves)
        for key, (first, second) in fits.items():
            print(f"{key}: {first * 1e3:.4f} mV, then {second * 1e3:.4f} mV ({(second - first) * 1e3:+.4f} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
