"""The PAM3 model against edge decks it was not fitted on: long runs of each level, and the lane's 3b2s."""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from dilinkscan import characterise, measure, pam3lane, pam3measure, pam3mer, spice, ternary, waveform
from dilinkscan.characterise import Characterisation
from dilinkscan.lanedeck import UI, Timing
from dilinkscan.pam3deck import Pam3Codes, Pam3Stimulus, edge_deck
from dilinkscan.prbs import prbs

SPU = characterise.EDGE_SPU
TAIL_UI = pam3lane.EDGE_TAIL_UI
# a run's last UI counts as settled after this long; at tt a LOW run is within 0.3 mV of its end at 32 UI
SETTLE_UI = 48
STEP_RUNS = ((ternary.HIGH, 8), (ternary.LOW, 90), (ternary.MID, 90))
# each neighbour in turn through its three levels, the victim held at MID
NEIGHBOUR_RUNS = ((ternary.HIGH, ternary.HIGH, 8), (ternary.LOW, ternary.HIGH, 40), (ternary.MID, ternary.HIGH, 40),
                  (ternary.HIGH, ternary.HIGH, 40), (ternary.HIGH, ternary.LOW, 40), (ternary.HIGH, ternary.MID, 40))
NEIGHBOUR_SETTLE_UI = 32


def step_stimulus(mismatch=None):
    """Long runs of LOW and MID after HIGH, with both neighbours quiet at HIGH."""
    victim = np.concatenate([np.full(count, symbol, dtype=np.int8) for symbol, count in STEP_RUNS])
    quiet = np.full(len(victim), ternary.HIGH, dtype=np.int8)
    return Pam3Stimulus(victim=victim, aggressors=(quiet, quiet), symbols=len(victim), mismatch=mismatch or {})


def coded_stimulus(mismatch=None):
    """3b2s of PRBS7 after the lane's idle symbols, with the lane's neighbours."""
    return pam3lane.lane_stimulus(mismatch or {}, ternary.encode(prbs(7, 3 * 128)))


def neighbour_stimulus(mismatch=None):
    """The victim quiet at MID while each neighbour holds LOW, MID and HIGH in turn."""
    lines = [np.concatenate([np.full(run[-1], run[k], dtype=np.int8) for run in NEIGHBOUR_RUNS]) for k in range(3)]
    victim = np.full(len(lines[0]), ternary.MID, dtype=np.int8)
    return Pam3Stimulus(victim=victim, aggressors=tuple(lines[:2]), symbols=len(victim), mismatch=mismatch or {},
                        before=ternary.MID)


STIMULI = {"step": step_stimulus, "coded": coded_stimulus, "neighbours": neighbour_stimulus}


def held(symbols):
    return np.concatenate([symbols, np.full(TAIL_UI, symbols[-1], dtype=np.int8)])


def deck_line(wave, stimulus, timing):
    """The deck's v(inp) on the model's grid, from symbol 0's launch to the end of the held tail."""
    times = timing.launch(0) + np.arange((stimulus.symbols + TAIL_UI) * SPU) * UI / SPU
    return measure.sample(wave["time"], wave["v(inp)"], times)


def model_line(record, stimulus):
    """The model's line at the record's own samples a UI."""
    victim = held(stimulus.victim)
    spu = pam3mer._section(record).spu
    return pam3mer.pam3_superpose(record, victim, [held(line) for line in stimulus.aggressors], 0, len(victim) * spu)


def settled_levels(line, symbols, spu, settle_ui=SETTLE_UI):
    """Mean of the line over the last UI of the last run of each symbol longer than settle_ui."""
    line, symbols = np.asarray(line, dtype=float), np.asarray(symbols)
    if line.ndim != 1 or len(line) < len(symbols) * spu or not np.all(np.isfinite(line)):
        raise ValueError(f"a line of {line.shape} samples does not cover {len(symbols)} symbols")
    levels = {}
    starts = np.flatnonzero(np.diff(symbols, prepend=-1))
    ends = np.append(starts[1:], len(symbols))
    for start, end in zip(starts, ends):
        if end - start > settle_ui:
            levels[int(symbols[start])] = float(np.mean(line[(end - 1) * spu:end * spu]))
    return levels


def neighbour_shifts(line, aggressors, spu, settle_ui=NEIGHBOUR_SETTLE_UI):
    """Victim level at the end of each neighbour run longer than settle_ui, less its level at the end of the first.

    Runs are spans over which both neighbours hold their symbols; the result maps each run's index
    among those kept, from 1, to its shift in volts.
    """
    line = np.asarray(line, dtype=float)
    pairs = np.stack([np.asarray(symbols) for symbols in aggressors], axis=1)
    if pairs.ndim != 2 or len(pairs) < 2:
        raise ValueError("need two neighbour sequences of at least two symbols")
    if line.ndim != 1 or len(line) < len(pairs) * spu or not np.all(np.isfinite(line)):
        raise ValueError(f"a line of {line.shape} samples does not cover {len(pairs)} symbols")
    starts = np.flatnonzero(np.any(np.diff(pairs, axis=0, prepend=-1) != 0, axis=1))
    ends = np.append(starts[1:], len(pairs))
    levels = [float(np.mean(line[(end - 1) * spu:end * spu])) for end in ends]
    if len(levels) < 2:
        raise ValueError("the neighbours never change")
    return {k: levels[k] - levels[0] for k in range(1, len(levels)) if ends[k] - starts[k] > settle_ui}


def worst_eye(line, symbols, first, count, spu, delay):
    """The lower of both eyes at both phases, sampling symbol n at delay samples after its launch."""
    n = np.arange(first, first + count)
    if n[-1] * spu + delay >= len(line):
        raise ValueError(f"symbol {n[-1]} sampled {delay} samples after its launch runs past the line")
    return min(pam3measure.eye_heights(np.asarray(line)[n * spu + delay], np.asarray(symbols)[n], n % 2).values())


def eyes(line, model, symbols, first, count, spu, delays):
    """The deck's best worst eye over the delays, and the model's at that same delay, with the delay."""
    deck = {delay: worst_eye(line, symbols, first, count, spu, delay) for delay in delays}
    best = max(deck, key=deck.get)
    return deck[best], worst_eye(model, symbols, first, count, spu, best), best


def compare(line, model, stimulus, first, spu=SPU):
    """rms and largest difference from symbol `first` to the last symbol, the long runs' levels and the eyes."""
    if len(line) != len(model) or len(line) < stimulus.symbols * spu:
        raise ValueError(f"deck line of {len(line)} samples and model of {len(model)} for {stimulus.symbols} symbols")
    error = (np.asarray(line) - np.asarray(model))[first * spu:stimulus.symbols * spu]
    figures = {"rms_mv": float(np.sqrt(np.mean(error ** 2))) * 1e3, "max_mv": float(np.max(np.abs(error))) * 1e3}
    deck_levels, model_levels = settled_levels(line, stimulus.victim, spu), settled_levels(model, stimulus.victim, spu)
    for symbol, level in deck_levels.items():
        figures[f"level_{symbol}_deck_mv"] = level * 1e3
        figures[f"level_{symbol}_model_mv"] = model_levels[symbol] * 1e3
    if not all(np.all(line == line[0]) for line in stimulus.aggressors):
        deck_shifts = neighbour_shifts(line, stimulus.aggressors, spu)
        model_shifts = neighbour_shifts(model, stimulus.aggressors, spu)
        for k, shift in deck_shifts.items():
            figures[f"neighbour_run_{k}_deck_mv"] = shift * 1e3
            figures[f"neighbour_run_{k}_model_mv"] = model_shifts[k] * 1e3
        if deck_shifts:
            figures["neighbour_shift_error_mv"] = max(abs(deck_shifts[k] - model_shifts[k]) for k in deck_shifts) * 1e3
    if stimulus.symbols - first >= pam3lane.COMPARED_SYMBOLS:
        delays = range(6 * spu, 8 * spu, max(1, spu // 25))
        deck_eye, model_eye, delay = eyes(line, model, stimulus.victim, first, pam3lane.COMPARED_SYMBOLS, spu, delays)
        figures.update(eye_mv=deck_eye * 1e3, model_eye_mv=model_eye * 1e3, eye_delay_ui=delay / spu,
                       eye_error_pct=abs(model_eye - deck_eye) / abs(deck_eye) * 100)
    return figures


def run_deck(folder, stimulus, record, out):
    """The edge deck of a stimulus with the codes and cells of a pam3 bench's corner folder."""
    codes = Pam3Codes(delay=characterise.PIN_CODE, **record.extra["pam3_codes"])
    corner = {"corner": record.corner, "vdd": record.vdd, "vddq": record.vddq,
              "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice")}
    timing = Timing()
    stop = timing.launch(stimulus.symbols + TAIL_UI) + 2 * UI
    out.mkdir(parents=True, exist_ok=True)
    # ngspice loads the kit's OSDI models from the .spiceinit that signoff leaves beside the run
    shutil.copy(folder.parents[2] / "spice" / ".spiceinit", out / ".spiceinit")
    deck = edge_deck(corner, stimulus, codes, timing, stop, ["v(inp)"], "edges.txt", characterise.EDGE_CLOCK_RISE)
    spice.run(deck, out, "check", ["edges.txt"], timeout=pam3lane.DECK_TIMEOUT)
    print(f"# ngspice CPU time of the {out.name} deck: {spice.CPU_SECONDS[str(out / 'check')]:.0f} s")
    return out / "edges.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the PAM3 model of a pam3 run against an edge deck it was not fitted on")
    parser.add_argument("run", type=Path, help="a pam3 bench's corner folder, build/signoff/NAME/spec/pam3/CORNER")
    parser.add_argument("stimulus", choices=sorted(STIMULI))
    parser.add_argument("out", type=Path, help="folder for the deck")
    parser.add_argument("--wave", type=Path, help="compare this deck output instead of running the deck")
    arguments = parser.parse_args(argv)
    record = Characterisation.from_json(arguments.run / "characterisation.json")
    if record.pam3 is None or record.pam3.spu != SPU:
        raise SystemExit(f"{arguments.run} holds no PAM3 characterisation at {SPU} samples a UI")
    stimulus = STIMULI[arguments.stimulus](characterise.slicer_mismatch())
    wave = arguments.wave or run_deck(arguments.run, stimulus, record, arguments.out)
    first = pam3lane.IDLE_SYMBOLS if arguments.stimulus == "coded" else 0
    figures = compare(deck_line(waveform.read_wrdata(wave), stimulus, Timing()), model_line(record, stimulus),
                      stimulus, first)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
