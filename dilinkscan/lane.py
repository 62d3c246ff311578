"""The lane bench: characterise the corner, train dq_logic on its model, run the transistor lane."""

import resource
import sys
import time
from pathlib import Path

import numpy as np

from dilinkscan import characterise, logictrain, measure, mer, plots, sbr, spice, training, waveform
from dilinkscan.characterise import IMPOSED_OFFSET, MISMATCH_SEED, MISMATCH_SIGMA, slicer_mismatch
from dilinkscan.lanedeck import METERS, UI, Codes, Stimulus, Timing, lane_deck, meter_name
from dilinkscan.plant import Pam3Plant, Plant
from dilinkscan.prbs import byte_bits, prbs

SPU = characterise.EDGE_SPU
EDGE_UI = characterise.EDGE_UI
IDLE_BITS = 16
SETTLE_BITS = 16
LANE_BITS = 168
COMPARED_BITS = 127
SLICERS = characterise.SLICER_NODES
# clk_e and clk_o edges compared with the model's instants, after the deck's clocks have settled
CLOCK_EDGES = 24


# stimulus

def idle_then(bits, count, idle=IDLE_BITS):
    """Idle-high bits first, so every deck and the model start from the same settled line."""
    sequence = np.concatenate([np.ones(idle, dtype=np.int8), np.asarray(bits, dtype=np.int8)])
    return np.resize(sequence, count) if len(sequence) < count else sequence[:count]


def lane_stimulus(mismatch, victim_bits):
    victim = idle_then(victim_bits, LANE_BITS)
    aggressors = (idle_then(prbs(9, LANE_BITS), LANE_BITS), idle_then(prbs(11, LANE_BITS), LANE_BITS))
    return Stimulus(victim=victim, aggressors=aggressors, bits=LANE_BITS, mismatch=mismatch)


# decks

SAVES = ("v(inp)", "v(clk_e)", "v(clk_o)", "v(d_even)", "v(d_odd)",
         "v(ref_ep)", "v(ref_em)", "v(ref_op)", "v(ref_om)", "i(vdd_ip)", "i(vddq_ip)",
         *(f"i({meter_name(block, rail)})" for block, rail in METERS))


def deck_job(corner, name, stimulus, codes, timing):
    tstop = timing.launch(stimulus.bits) + 12 * UI
    text = lane_deck(corner, stimulus, codes, timing, tstop, SAVES, f"{name}.txt")
    return (text, Path(corner["dir"]) / name, name, [f"{name}.txt"])


# model

def model_waveform(victim, aggressors, stimulus):
    return mer.superpose(victim, stimulus.victim, aggressors, list(stimulus.aggressors), SPU, 0,
                         stimulus.bits * SPU)


def main_cursor_delay(victim):
    """Launch to the 50 % point of the rising edge after 00, in samples."""
    edge = victim.rise_00
    return float(np.argmax(edge >= 0.5 * edge[-1]))


def phase_instants(instants, centre):
    """Fractional sample index of one phase's sampling instants nearest the model's bit centre.

    instants are in seconds from bit 0's launch, one a delay code.
    """
    index = np.asarray(instants, dtype=float) / UI * SPU
    period = 2 * SPU
    return index + np.round((centre - index) / period) * period


def model_search(record, stimulus):
    """The search on the model that came before the logic, kept as a reference beside its codes.

    Which bits clk_e samples depends on where the delay line puts it, so we also try the
    sequence shifted by one bit and keep the search that finds the wider open run.
    """
    model = model_waveform(record.victim, record.aggressors, stimulus)
    cursor = main_cursor_delay(record.victim)
    results = []
    for shift in (0, 1):
        even = phase_instants(record.even_instant, cursor + (shift + 0.5) * SPU) - shift * SPU
        odd = phase_instants(record.odd_instant, cursor + (shift + 1.5) * SPU) - shift * SPU
        trained = mer.choose_codes(model[shift * SPU:], stimulus.victim[shift:], SPU, even, odd,
                                   np.tile(record.dac_map, (4, 1)), record.offsets, first=IDLE_BITS + SETTLE_BITS)
        open_run = trained.worst_half_opening > 0.5 * trained.worst_half_opening.max()
        results.append((int(open_run.sum()), trained.eye_height, trained))
    return max(results, key=lambda result: result[:2])[2]


def clock_instant_error(wave, corner, timing, record, code):
    """Worst over clk_e and clk_o of the mean gap between the deck's last clock edges and the model's.

    The model's instant carries the mean sampling delay of the phase's two slicers, which we take
    off again to compare with the clock's crossing of mid-supply.
    """
    delays = record.sampling_delay
    worst = 0.0
    for node, instant, delay in (("v(clk_e)", record.even_instant[code], 0.5 * (delays[0] + delays[1])),
                                 ("v(clk_o)", record.odd_instant[code], 0.5 * (delays[2] + delays[3]))):
        edges = measure.crossings(wave["time"], wave[node], corner["vdd"] / 2, "rise")
        if len(edges) < CLOCK_EDGES:
            raise ValueError(f"{node} has {len(edges)} rising edges, fewer than {CLOCK_EDGES}")
        predicted = timing.launch(0) + instant - delay
        gap = np.mod(edges[-CLOCK_EDGES:] - predicted + UI, 2 * UI) - UI
        worst = max(worst, abs(float(np.mean(gap))))
    return worst


def main():
    started = time.time()
    corner = spice.corner_environment()
    folder = Path(corner["dir"])
    timing = Timing()
    mismatch = slicer_mismatch()
    print(f"# lane at {corner['corner']}: slicer mismatch seed {MISMATCH_SEED}, {MISMATCH_SIGMA * 1e3:.0f} mV sigma "
          f"a device, {IMPOSED_OFFSET * 1e3:.0f} mV more on the even + input device")

    # characterisation
    record = characterise.characterise(corner, folder / "characterisation", mismatch)
    record.to_json(folder / "characterisation.json",
                   generated=f"by the lane bench at {corner['corner']} (python3 -m dilinkscan.lane)")
    characterised = time.time()
    for name, offset, delay in zip(SLICERS, record.offsets, record.sampling_delay):
        print(f"# slicer {name}: offset {offset * 1e3:+.1f} mV, samples {delay * 1e12:.1f} ps after its clock")
    print(f"# edge fit residual {record.victim.residual_rms * 1e3:.2f} mV rms, data latency "
          f"{record.data_latency * 1e12:.1f} ps, DAC settling {record.dac_settle_tau * 1e9:.2f} ns, "
          f"delay code settling {record.delay_settle * 1e9:.2f} ns")
    for name, seconds in record.extra["cpu_seconds"].items():
        print(f"# ngspice CPU time of characterisation deck {name}: {seconds:.0f} s")

    # the logic trains on the model
    trained = logictrain.train(record, folder / "logic", zq_bypass=False)
    print(f"# dq_logic {'READY' if trained.ready else 'FAILED'} (cause {trained.cause}) after {trained.training_bits} "
          f"bits of training: delay {trained.dly_code}, thresholds "
          f"{' '.join(str(code) for code in trained.thr_codes)} (e+ e- o+ o-)")
    print(f"training_ready = {int(trained.ready)}")
    if not trained.ready:
        print("lane bench: dq_logic did not reach READY on the model", file=sys.stderr)
        return 1
    end_codes = dac_end_codes(record, trained)

    sent = byte_bits(trained.tx_words)
    print(f"# the lane sends {len(sent)} bits of dq_logic's tx_data, a PRBS7 in the mux tree's order")
    stimulus = lane_stimulus(mismatch, sent)
    search = model_search(record, stimulus)
    print(f"# the earlier search on the model (widest run at half the best opening), for comparison only: "
          f"delay {search.delay_code}, thresholds {' '.join(str(code) for code in search.threshold_codes)}")
    found = {"zpd": trained.zpd_leg, "zpu": trained.zpu_leg, "ztt": trained.ztt, "slew": trained.slew}
    print(f"# dq_logic's ZQ codes: zpd {found['zpd']:016b}, zpu {found['zpu']:016b} (leg codes of "
          f"{logictrain.leg_units(found['zpd'])} and {logictrain.leg_units(found['zpu'])} units), "
          f"ztt {found['ztt']}, slew setting {found['slew']}")
    # The edges were characterised with the reference rule's ZQ codes, so the logic must agree with it.
    # We compare whole leg codes, so that the logic's split among the driver's groups is checked too.
    if found != record.extra["codes"]:
        print(f"lane bench: dq_logic's ZQ codes {found} differ from the characterisation's "
              f"{record.extra['codes']}", file=sys.stderr)
        return 1
    codes = Codes(threshold=tuple(trained.thr_codes), delay=int(trained.dly_code), **found)

    # the transistor lane
    spice.run(*deck_job(corner, "lane", stimulus, codes, timing))
    finished = time.time()
    wave = waveform.read_wrdata(folder / "lane" / "lane.txt")
    figures = measure_lane(corner, wave, stimulus, timing, record.victim, record.aggressors, record.offsets,
                           record.sampling_delay, plot=(f"lane at {corner['corner']}", folder / "lane_eye.png"))
    figures["clock_instant_error_ps"] = clock_instant_error(wave, corner, timing, record, codes.delay) * 1e12
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# wall time: characterisation {characterised - started:.0f} s, training and lane deck "
          f"{finished - characterised:.0f} s")
    print(f"# ngspice CPU time {sum(spice.CPU_SECONDS.values()):.0f} s, of which the lane deck "
          f"{spice.CPU_SECONDS[str(folder / 'lane' / 'lane')]:.0f} s; every child process "
          f"{children.ru_utime + children.ru_stime:.0f} s, the bench itself {own.ru_utime + own.ru_stime:.0f} s")
    figures["dac_end_codes"] = end_codes
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def dac_end_codes(record, trained, pam3=False):
    """The smallest distance in codes from a slicer's open range at the retrain step to a DAC end.

    The harness does not see the logic's own scan counts, so the reference rule runs on the same
    model and its ranges stand in for the logic's, which the logic bench holds equal on the fixtures.
    """
    plant = Pam3Plant(record) if pam3 else Plant(record)
    mode = "PAM3 " if pam3 else ""
    reference = training.train(plant, training.Settings(zq_bypass=False), pam3=pam3)
    if reference.state != "READY":
        raise ValueError(f"the reference rule ends {reference.state} ({reference.cause_name}) on the {mode}model")
    ranges = reference.open_ranges["retrain"]
    end_codes = training.dac_end_codes(ranges)
    agree = reference.thr_codes == tuple(trained.thr_codes) and reference.dly_code == trained.dly_code
    print(f"# {mode}open ranges at the retrain step, from the reference rule on the same model (the harness does not "
          f"see dq_logic's scan counts): " + ", ".join(f"{name} {low}-{high}" for name, (low, high)
                                                       in zip(("e+", "e-", "o+", "o-"), ranges))
          + f" at delay {reference.dly_code}; the reference trains {' '.join(map(str, reference.thr_codes))}, "
          + ("as dq_logic does" if agree else "which differs from dq_logic's codes"))
    return end_codes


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

    # single-bit response on the same bits, neighbours and instants
    linear = sbr.superpose(victim, stimulus.victim, aggressors, list(stimulus.aggressors), SPU, 0, len(model))
    sbr_values = measure.sample(grid, linear, instants)
    sbr_eye = measure.eye_height_after_dfe(sbr_values, sent[indices], previous)
    model_errors = model_values - values
    sbr_errors = sbr_values - values
    worst = sbr.worst_bit(sbr_errors)
    patterns = np.array([sbr.pattern(sent, index) for index in indices])
    alike = patterns == patterns[worst]
    print(f"# sbr departs most on {patterns[worst]} (bit {indices[worst]}): {sbr_errors[worst] * 1e3:+.1f} mV "
          f"from the schematic's {values[worst] * 1e3:.1f} mV and {np.mean(sbr_errors[alike]) * 1e3:+.1f} mV "
          f"on average over the {alike.sum()} such bits, where the mer model is "
          f"{model_errors[worst] * 1e3:+.1f} mV off")
    if plot:
        plots.sbr_departure(indices, sent[indices], values, model_values, sbr_values, worst,
                            f"{plot[0]}: v(inp) at the slicers around the worst SBR bit",
                            plot[1].with_name("sbr_departure.png"))

    # energy of the IP's own rails over the compared bits
    start, stop = timing.launch(offset) + cursor, timing.launch(offset + COMPARED_BITS) + cursor
    energy = measure.energy_per_bit(t, [(vdd, wave["i(vdd_ip)"]), (corner["vddq"], wave["i(vddq_ip)"])],
                                    start, stop, COMPARED_BITS)
    blocks = block_energy(t, wave, corner, start, stop, COMPARED_BITS)
    print(f"# energy by block, pJ/bit: " + ", ".join(f"{block} {value * 1e12:.4f}" for block, value in blocks.items())
          + f"; together {sum(blocks.values()) * 1e12:.4f} against the rails' {energy * 1e12:.4f}")
    return {
        "bit_errors": errors,
        "bits_compared": compared,
        "eye_height_mv": eye * 1e3,
        "decision_margin_mv": margin * 1e3,
        "energy_pj_per_bit": energy * 1e12,
        "model_eye_height_mv": model_eye * 1e3,
        "model_error_pct": abs(model_eye - eye) / abs(eye) * 100,
        "model_worst_error_mv": abs(model_errors[sbr.worst_bit(model_errors)]) * 1e3,
        "sbr_eye_height_mv": sbr_eye * 1e3,
        "sbr_error_pct": abs(sbr_eye - eye) / abs(eye) * 100,
        "sbr_worst_error_mv": abs(sbr_errors[worst]) * 1e3,
        **{f"energy_{block}_pj_per_bit": value * 1e12 for block, value in blocks.items()},
    }


def block_energy(t, wave, corner, start, stop, bits):
    """Energy per bit of each metered block; the meters read positive into the block."""
    volts = {"vdd": corner["vdd"], "vddq": corner["vddq"]}
    energy = {}
    for block, rail in METERS:
        current = -np.asarray(wave[f"i({meter_name(block, rail)})"], dtype=float)
        energy[block] = energy.get(block, 0.0) + measure.energy_per_bit(t, [(volts[rail], current)], start, stop,
                                                                        bits)
    return energy


if __name__ == "__main__":
    sys.exit(main())
