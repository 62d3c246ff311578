"""The lane bench: characterise the blocks, build the MER model, pick codes, run the transistor lane."""

import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from dilinkscan import characterise, measure, mer, plots, spice, waveform, wck
from dilinkscan.lanedeck import UI, Codes, Stimulus, Timing, lane_deck
from dilinkscan.prbs import prbs

SPU = 125
EDGE_UI = 32
SEED = 7
MISMATCH_SIGMA = 0.012
IMPOSED_OFFSET = 0.025
IDLE_BITS = 16
SETTLE_BITS = 16
LANE_BITS = 168
COMPARED_BITS = 127
CHARACTERISATION_IDLE_BITS = 32
CHARACTERISATION_BITS = 192
CHARACTERISATION_DELAY_CODE = 64
ZPD_CODE = 0b00111000
ZPU_CODE = 0b00111000
ZTT_CODE = 96
SLICERS = characterise.SLICER_NODES


# stimulus

def idle_then(bits, count, idle=IDLE_BITS):
    """Idle-high bits first, so every deck and the model start from the same settled line."""
    sequence = np.concatenate([np.ones(idle, dtype=np.int8), np.asarray(bits, dtype=np.int8)])
    return np.resize(sequence, count) if len(sequence) < count else sequence[:count]


def lane_stimulus(mismatch):
    victim = idle_then(np.tile(prbs(7, 127), 2), LANE_BITS)
    aggressors = (idle_then(prbs(9, LANE_BITS), LANE_BITS), idle_then(prbs(11, LANE_BITS), LANE_BITS))
    return Stimulus(victim=victim, aggressors=aggressors, bits=LANE_BITS, mismatch=mismatch)


def victim_stimulus(mismatch):
    """Edge characterisation: the victim alone, on a PRBS9 stretch that excites all four edges."""
    victim = idle_then(prbs(9, CHARACTERISATION_BITS, seed=0x1A5), CHARACTERISATION_BITS, CHARACTERISATION_IDLE_BITS)
    quiet = np.ones(CHARACTERISATION_BITS, dtype=np.int8)
    return Stimulus(victim=victim, aggressors=(quiet, quiet), bits=CHARACTERISATION_BITS, mismatch=mismatch)


def aggressor_stimulus(mismatch):
    """Crosstalk characterisation: the victim idle, the neighbours on sequences that differ from the lane's."""
    count = CHARACTERISATION_BITS
    quiet = np.ones(count, dtype=np.int8)
    aggressors = tuple(idle_then(prbs(order, count, seed=seed), count, CHARACTERISATION_IDLE_BITS)
                       for order, seed in ((9, 0x0F3), (11, 0x5A1)))
    return Stimulus(victim=quiet, aggressors=aggressors, bits=count, mismatch=mismatch)


# mismatch

def slicer_parameters():
    text = spice.circuit("slicer").read_text()
    header = text[text.index(".subckt slicer"):]
    header = header[:header.index("\nN")]
    names = sorted(set(re.findall(r"(dvt_\w+)=", header)))
    if "dvt_input" not in names:
        raise spice.SimulationError("slicer has no dvt_input parameter")
    return names


def slicer_mismatch(seed=SEED):
    """Fixed-seed delvtrand on every slicer device, and 25 mV more on the even + input device."""
    names = slicer_parameters()
    generator = np.random.default_rng(seed)
    mismatch = {slicer: {name: float(generator.normal(0.0, MISMATCH_SIGMA)) for name in names} for slicer in SLICERS}
    mismatch["ep"]["dvt_input"] += IMPOSED_OFFSET
    return mismatch


# decks

SAVES = ("v(inp)", "v(clk_e)", "v(clk_o)", "v(d_even)", "v(d_odd)",
         "v(ref_ep)", "v(ref_em)", "v(ref_op)", "v(ref_om)", "i(vdd_ip)", "i(vddq_ip)")


def deck_job(corner, name, stimulus, codes, timing):
    tstop = timing.launch(stimulus.bits) + 12 * UI
    text = lane_deck(corner, stimulus, codes, timing, tstop, SAVES, f"{name}.txt")
    return (text, Path(corner["dir"]) / name, name, [f"{name}.txt"])


def read(folder, name):
    return waveform.read_wrdata(Path(folder) / name / f"{name}.txt")


def uniform(wave, node, timing, first_bit, bits):
    """The node on the model's grid: SPU samples a UI from the launch of first_bit."""
    times = timing.launch(first_bit) + np.arange(bits * SPU) * UI / SPU
    return measure.sample(wave["time"], wave[node], times)


# model

def extract(timing, victim_wave, aggressor_wave, victim_bits, aggressor_bits):
    # The deck's start-up (latches filling, WCK coupling) dies out within the idle bits
    first = CHARACTERISATION_IDLE_BITS - 8
    count = len(victim_bits) - first - 4
    victim = mer.extract_victim_edges(uniform(victim_wave, "v(inp)", timing, first, count),
                                      victim_bits[first:first + count], SPU, 0, EDGE_UI)
    aggressors = mer.extract_aggressor_edges(uniform(aggressor_wave, "v(inp)", timing, first, count),
                                             [bits[first:first + count] for bits in aggressor_bits], SPU, 0, EDGE_UI)
    return victim, aggressors


def model_waveform(victim, aggressors, stimulus):
    return mer.superpose(victim, stimulus.victim, aggressors, list(stimulus.aggressors), SPU, 0,
                         stimulus.bits * SPU)


def main_cursor_delay(victim):
    """Launch to the 50 % point of the rising edge after 00, in samples."""
    edge = victim.rise_00
    return float(np.argmax(edge >= 0.5 * edge[-1]))


def phase_instants(arrival, timing, centre):
    """Fractional sample index of one phase's sampling instant nearest the model's bit centre."""
    index = (arrival - timing.launch(0)) / UI * SPU
    period = 2 * SPU
    return index + np.round((centre - index) / period) * period


def delay_arrivals(corner, folder):
    """clk_e and clk_o rising arrivals for every delay code, from the WCK pins."""
    arrivals = wck.sweep(corner, folder)
    result = {}
    for name, values in (("clk_e", arrivals.clk_e_rise), ("clk_o", arrivals.clk_o_rise)):
        values = np.asarray(values, dtype=float)
        if values.shape != (mer.DELAY_CODES,) or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} arrivals are missing or not monotonic over the delay codes")
        result[name] = values
    return result


def train_on_model(model, stimulus, even_arrival, odd_arrival, cursor, timing, dac_maps, offsets):
    """The model search, with either parity of bit as the one that clk_e samples.

    Which bits clk_e samples depends on where the delay line puts it, so we also try the
    sequence shifted by one bit and keep the search that finds the wider open run.
    """
    results = []
    for shift in (0, 1):
        even = phase_instants(even_arrival, timing, cursor + (shift + 0.5) * SPU) - shift * SPU
        odd = phase_instants(odd_arrival, timing, cursor + (shift + 1.5) * SPU) - shift * SPU
        trained = mer.choose_codes(model[shift * SPU:], stimulus.victim[shift:], SPU, even, odd,
                                   dac_maps, offsets, first=IDLE_BITS + SETTLE_BITS)
        open_run = trained.worst_half_opening > 0.5 * trained.worst_half_opening.max()
        results.append((int(open_run.sum()), trained.eye_height, shift, trained))
    return max(results, key=lambda result: result[:2])


def main():
    started = time.time()
    corner = spice.corner_environment()
    folder = Path(corner["dir"])
    timing = Timing()
    mismatch = slicer_mismatch()
    nominal = Codes(threshold=(32, 32, 32, 32), delay=CHARACTERISATION_DELAY_CODE,
                    zpd=ZPD_CODE, zpu=ZPU_CODE, ztt=ZTT_CODE)
    print(f"# lane at {corner['corner']}: slicer mismatch seed {SEED}, {MISMATCH_SIGMA * 1e3:.0f} mV sigma a device, "
          f"{IMPOSED_OFFSET * 1e3:.0f} mV more on the even + input device")

    # characterisation, every deck at once
    victim_run = victim_stimulus(mismatch)
    aggressor_run = aggressor_stimulus(mismatch)
    jobs = [
        deck_job(corner, "victim", victim_run, nominal, timing),
        deck_job(corner, "aggressors", aggressor_run, nominal, timing),
        (characterise.slicer_deck(corner, mismatch, 32, "slicers.txt"), folder / "slicers", "slicers", ["slicers.txt"]),
        (characterise.dac_map_deck(corner), folder / "dac", "dac", []),
    ]
    with ThreadPoolExecutor(max_workers=len(jobs) + 1) as pool:
        runs = [pool.submit(spice.run, *job) for job in jobs]
        sweep = pool.submit(delay_arrivals, corner, folder / "delay")
        logs = [run.result() for run in runs]
        arrivals = sweep.result()
    characterised = time.time()

    dac_map = characterise.parse_dac_map(Path(logs[3]).read_text())
    slicers = characterise.analyse_slicers(read(folder, "slicers"), corner)
    offsets = np.array([slicers[name]["offset"] for name in SLICERS])
    delays = np.array([slicers[name]["sampling_delay"] for name in SLICERS])
    victim_wave = read(folder, "victim")
    victim, aggressors = extract(timing, victim_wave, read(folder, "aggressors"),
                                 victim_run.victim, aggressor_run.aggressors)
    for name, offset, delay in zip(SLICERS, offsets, delays):
        print(f"# slicer {name}: offset {offset * 1e3:+.1f} mV, samples {delay * 1e12:.1f} ps after its clock")
    print(f"# edge fit residual: victim {victim.residual_rms * 1e3:.2f} mV rms, "
          f"neighbours {aggressors.residual_rms * 1e3:.2f} mV rms")

    # per-code sampling instants in the lane's time base, pinned to the victim deck's own clocks
    measured_e = measure.crossings(victim_wave["time"], victim_wave["v(clk_e)"], corner["vdd"] / 2, "rise")
    measured_o = measure.crossings(victim_wave["time"], victim_wave["v(clk_o)"], corner["vdd"] / 2, "rise")
    shift_e = measured_e[-1] - arrivals["clk_e"][CHARACTERISATION_DELAY_CODE]
    shift_o = measured_o[-1] - arrivals["clk_o"][CHARACTERISATION_DELAY_CODE]
    cursor = main_cursor_delay(victim)
    print(f"# data latency, bit launch at the mux output to 50 % of the edge at the slicer input: "
          f"{cursor / SPU * UI * 1e12:.1f} ps")
    print(f"# WCK latency, pins to clk_e at delay code 0 and 127: {arrivals['clk_e'][0] * 1e12:.1f} and "
          f"{arrivals['clk_e'][-1] * 1e12:.1f} ps")
    even = arrivals["clk_e"] + shift_e + 0.5 * (delays[0] + delays[1])
    odd = arrivals["clk_o"] + shift_o + 0.5 * (delays[2] + delays[3])

    # model search, which the training logic replaces
    lane_run = lane_stimulus(mismatch)
    model = model_waveform(victim, aggressors, lane_run)
    _, _, parity, training = train_on_model(model, lane_run, even, odd, cursor, timing,
                                            np.tile(dac_map, (4, 1)), offsets)
    codes = replace(nominal, threshold=training.threshold_codes, delay=training.delay_code)
    print(f"# codes from the search on the model (the training logic replaces this search): delay {codes.delay}, "
          f"thresholds {' '.join(str(code) for code in codes.threshold)} (e+ e- o+ o-), clk_e on bits of parity {parity}")
    print(f"# model at those codes: eye {training.eye_height * 1e3:.1f} mV, margin {training.decision_margin * 1e3:.1f} mV")

    # the transistor lane
    spice.run(*deck_job(corner, "lane", lane_run, codes, timing))
    finished = time.time()
    figures = measure_lane(corner, read(folder, "lane"), lane_run, timing, victim, aggressors, offsets, delays,
                           plot=(f"lane at {corner['corner']}", folder / "lane_eye.png"))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# wall time: characterisation {characterised - started:.0f} s, lane deck {finished - characterised:.0f} s; "
          f"ngspice CPU time {children.ru_utime + children.ru_stime:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def measure_lane(corner, wave, stimulus, timing, victim, aggressors, offsets, delays, plot=None):
    t = wave["time"]
    vdd = corner["vdd"]
    edges = (measure.crossings(t, wave["v(clk_e)"], vdd / 2, "rise"),
             measure.crossings(t, wave["v(clk_o)"], vdd / 2, "rise"))
    cursor = main_cursor_delay(victim) / SPU * UI

    # every sampling edge in time order, with the decision read 100 ps later
    records = []
    for phase, node in ((0, "v(d_even)"), (1, "v(d_odd)")):
        times = edges[phase]
        times = times[times + 100e-12 < t[-1]]
        decisions = measure.logic_levels(t, wave[node], times + 100e-12, vdd / 2, vdd)
        records += [(time_, phase, int(decision)) for time_, decision in zip(times, decisions)]
    records.sort()
    instants = np.array([record[0] for record in records])
    phases = np.array([record[1] for record in records])
    received = np.array([record[2] for record in records], dtype=np.int8)

    # The checker locks on the latency with the fewest errors within two bits of the one that the
    # victim's edge response predicts, then compares 127 bits after the settling bits.
    first = IDLE_BITS + SETTLE_BITS
    predicted = np.floor((instants - timing.launch(0) - cursor) / UI).astype(int)
    start = int(np.searchsorted(predicted, first))
    window = slice(start, start + COMPARED_BITS)
    if start + COMPARED_BITS > len(records):
        raise ValueError(f"{len(records) - start} sampling edges after bit {first}, not {COMPARED_BITS}")
    guess = int(predicted[start])
    candidates = [guess + shift for shift in range(-2, 3)]
    try:
        offset = measure.find_offset(stimulus.victim, received[window], candidates)
    except ValueError as error:
        print(f"# no lock within two bits of the predicted latency ({error}); comparing at the prediction")
        offset = guess
    errors, compared = measure.compare_bits(stimulus.victim, received[window], offset)
    indices = offset + np.arange(COMPARED_BITS)
    instants, phases = instants[window], phases[window]

    # values at the sampling instants, each with its own slicer's delay
    sent = stimulus.victim
    previous = sent[indices - 1]
    used = mer.slicer_used(phases, previous)
    instants = instants + delays[used]
    values = measure.sample(t, wave["v(inp)"], instants)
    eye = measure.eye_height_after_dfe(values, sent[indices], previous)
    references = np.stack([measure.sample(t, wave[f"v(ref_{name})"], instants) for name in SLICERS])
    margin = measure.decision_margin(values, references[used, np.arange(len(used))], offsets[used], sent[indices])

    if plot:
        thresholds = {name: float(np.mean(references[index]) + offsets[index]) for index, name in enumerate(SLICERS)}
        plots.lane_eye(t, wave["v(inp)"], instants, sent[indices], thresholds,
                       f"{plot[0]}: v(inp) at the slicers, {COMPARED_BITS} bits of PRBS7, schematic", plot[1])

    # model on the deck's own bits, neighbours and instants
    model = model_waveform(victim, aggressors, stimulus)
    grid = timing.launch(0) + np.arange(len(model)) * UI / SPU
    model_values = measure.sample(grid, model, instants)
    model_eye = measure.eye_height_after_dfe(model_values, sent[indices], previous)

    # energy of the IP's own rails over the compared bits
    start, stop = timing.launch(offset) + cursor, timing.launch(offset + COMPARED_BITS) + cursor
    energy = measure.energy_per_bit(t, [(vdd, wave["i(vdd_ip)"]), (corner["vddq"], wave["i(vddq_ip)"])],
                                    start, stop, COMPARED_BITS)
    return {
        "bit_errors": errors,
        "bits_compared": compared,
        "eye_height_mv": eye * 1e3,
        "decision_margin_mv": margin * 1e3,
        "energy_pj_per_bit": energy * 1e12,
        "model_eye_height_mv": model_eye * 1e3,
        "model_error_pct": abs(model_eye - eye) / abs(eye) * 100,
    }


if __name__ == "__main__":
    sys.exit(main())
