"""The pam3 bench: characterise the corner in PAM3, train dq_logic on its PAM3 model, run the transistor lane."""

import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dilinkscan import characterise, lane, logictrain, measure, pam3measure, pam3mer, plots, spice, ternary, waveform, zq
from dilinkscan import pam3eye
from dilinkscan.characterise import IMPOSED_OFFSET, MISMATCH_SEED, MISMATCH_SIGMA, slicer_mismatch
from dilinkscan.lanedeck import METERS, UI, Timing, meter_name
from dilinkscan.pam3deck import Pam3Codes, Pam3Stimulus, edge_deck, lane_deck
from dilinkscan.prbs import prbs

SPU = characterise.EDGE_SPU
# the PAM3 edges: free for 12 UI, then the pairs' settled levels with their tails. On the tt deck of
# 520 symbols a fit of its first 360 at 12 UI predicted the last 140 within 1.05 mV rms, where the
# whole deck at 16 UI left 1.17 mV on them, so the deck runs 360 symbols
VICTIM_FREE_UI = 12
NEIGHBOUR_FREE_UI = characterise.AGGRESSOR_FREE_UI
EDGE_TAIL_UI = characterise.EDGE_TAIL_UI
# HIGH symbols ahead of dq_logic's own, long enough for the WCK path's clocks to settle
IDLE_SYMBOLS = 32
# three periods of PRBS7, 381 bits in 254 symbols
COMPARED_BITS = 381
COMPARED_SYMBOLS = 254
TAIL_UI = 12
SLICERS = characterise.SLICER_NODES
# FFE weight in 32nds and mid share in 64ths, register-held in this mode
FFE_WEIGHT = 8
MID_SHARE = {"tt": 32, "ss": 32, "ff": 32}

# edge characterisation: random symbols on the victim, PAM3 of its own on each neighbour
EDGE_SYMBOLS = 360
EDGE_IDLE_SYMBOLS = 4
EDGE_SEED = 2027
# Under CI's load the PAM3 lane deck at ff ran past spice.run's hour of wall time and was killed,
# so the PAM3 decks wait as long as the bench's own limit in signoff/dilinkscan.toml
DECK_TIMEOUT = 150 * 60


def neighbour_symbols(order, count, seed=1):
    """A neighbour's own PAM3: 3b2s of a PRBS of its own length."""
    bits = prbs(order, 3 * ((count + 1) // 2), seed=seed)
    return ternary.encode(bits)[:count]


def idle_then(symbols, count, idle=IDLE_SYMBOLS):
    """HIGH symbols first, so the deck and the model start from the same settled line."""
    sequence = np.concatenate([np.full(idle, ternary.HIGH, dtype=np.int8), np.asarray(symbols, dtype=np.int8)])
    if len(sequence) < count:
        sequence = np.concatenate([sequence, np.full(count - len(sequence), sequence[-1], dtype=np.int8)])
    return sequence[:count]


def edge_stimulus(mismatch):
    rng = np.random.default_rng(EDGE_SEED)
    victim = np.concatenate([np.full(EDGE_IDLE_SYMBOLS, ternary.HIGH),
                             rng.integers(0, 3, EDGE_SYMBOLS - EDGE_IDLE_SYMBOLS)]).astype(np.int8)
    aggressors = tuple(idle_then(neighbour_symbols(order, EDGE_SYMBOLS, seed), EDGE_SYMBOLS, EDGE_IDLE_SYMBOLS)
                       for order, seed in ((11, 0x0F3), (15, 0x5A1)))
    return Pam3Stimulus(victim=victim, aggressors=aggressors, symbols=EDGE_SYMBOLS, mismatch=mismatch)


def tx_symbols(cycles):
    """Symbols of tx_data cycles (a, b, a_post and b_post from byte 0 up), checked against the post streams."""
    cycles = np.asarray(cycles, dtype=np.uint32)
    if cycles.ndim != 1 or cycles.size == 0:
        raise ValueError("no tx_data cycles")
    streams = np.unpackbits(cycles.view(np.uint8).reshape(-1, 4), axis=1, bitorder="little")
    a, b, a_post, b_post = (streams[:, 8 * k:8 * k + 8].ravel().astype(np.int8) for k in range(4))
    symbols, _ = pam3mer.symbols_from_streams(a, b, a_post, b_post)
    return symbols


def lane_stimulus(mismatch, symbols):
    """dq_logic's symbols after the idle ones; the compared window starts with its first pair."""
    if len(symbols) < COMPARED_SYMBOLS + 2:
        raise ValueError(f"{len(symbols)} symbols from dq_logic, fewer than the {COMPARED_SYMBOLS} compared and two more")
    count = IDLE_SYMBOLS + len(symbols)
    victim = idle_then(symbols, count)
    aggressors = tuple(idle_then(neighbour_symbols(order, count), count) for order in (9, 11))
    return Pam3Stimulus(victim=victim, aggressors=aggressors, symbols=count, mismatch=mismatch)


SAVES = ("v(inp)", "v(clk_e)", "v(clk_o)", "v(d_even)", "v(d_odd)", "v(d_even_lower)", "v(d_odd_lower)",
         "v(ref_ep)", "v(ref_em)", "v(ref_op)", "v(ref_om)", "i(vdd_ip)", "i(vddq_ip)",
         *(f"i({meter_name(block, rail)})" for block, rail in METERS))


def characterise_pam3(corner, folder, mismatch, weight, share):
    """The corner's slicers, DACs, WCK and ZQ as the NRZ characterisation takes them, with the PAM3 edges
    in place of the NRZ ones."""
    timing = Timing()
    tables = zq.replica_tables(corner, folder / "zq")
    calibrated = characterise.training.zq_calibrate(characterise.training.table_compare(tables))
    codes = Pam3Codes(delay=characterise.PIN_CODE, zpd=ternary.leg_code(calibrated.zpd_units, ternary.PULL_DOWN, weight, share),
                      zpu=ternary.leg_code(calibrated.zpu_units, ternary.PULL_UP, weight, share), ztt=calibrated.ztt,
                      slew=characterise.training.slew_setting(calibrated.slew_units))
    stimulus = edge_stimulus(mismatch)
    stop = timing.launch(stimulus.symbols + EDGE_TAIL_UI) + 2 * UI
    deck = edge_deck(corner, stimulus, codes, timing, stop, ["v(inp)"], "edges.txt", characterise.EDGE_CLOCK_RISE)
    with ThreadPoolExecutor(max_workers=2) as pool:
        edges = pool.submit(spice.run, deck, folder / "pam3_edges", "pam3_edges", ["edges.txt"],
                            timeout=DECK_TIMEOUT)
        record = characterise.characterise(corner, folder / "nrz", mismatch, tables, nrz_edges=False)
        edges.result()
    wave = waveform.read_wrdata(folder / "pam3_edges" / "edges.txt")
    record.pam3 = solve_edges(wave, stimulus, timing, weight, share)
    record.extra["cpu_seconds"]["pam3_edges"] = spice.CPU_SECONDS[str(folder / "pam3_edges" / "pam3_edges")]
    record.extra["pam3_codes"] = {"zpd": codes.zpd, "zpu": codes.zpu, "ztt": codes.ztt, "slew": codes.slew}
    return record


def solve_edges(wave, stimulus, timing, weight, share):
    """The PAM3 edge deck's v(inp) on the model's grid from symbol 0's launch, solved for every edge."""
    count = (stimulus.symbols + EDGE_TAIL_UI) * SPU
    times = timing.launch(0) + np.arange(count) * UI / SPU
    v = measure.sample(wave["time"], wave["v(inp)"], times)

    def held(symbols):
        return np.concatenate([symbols, np.full(EDGE_TAIL_UI, symbols[-1], dtype=np.int8)])

    return pam3mer.extract_pam3_edges(v, held(stimulus.victim), [held(line) for line in stimulus.aggressors], SPU, 0,
                                      VICTIM_FREE_UI, NEIGHBOUR_FREE_UI, characterise.EDGE_UI,
                                      characterise.TAIL_TAUS, characterise.EDGE_LEAD_UI, weight=weight, share=share)


def main_cursor_delay(record):
    """Launch to the 50 % point of a step from a run of LOW to a run of HIGH, in samples.

    A single pair-change edge depends on the solve's gauge, and a step between two constant
    pairs does not.
    """
    edges = record.pam3
    before = 4
    symbols = np.array([ternary.LOW] * before + [ternary.HIGH] * (edges.length // edges.spu + 2), dtype=np.int8)
    step = pam3mer.pam3_superpose(edges, symbols, None, 0, len(symbols) * edges.spu)[before * edges.spu:]
    low, high = edges.settled_level(ternary.LOW), edges.settled_level(ternary.HIGH)
    return float(np.argmax(step >= 0.5 * (low + high)))


def decisions(wave, corner):
    """Upper and lower decisions at every sampling edge in time order, with the edge's time and phase."""
    t = wave["time"]
    vdd = corner["vdd"]
    rows = []
    for phase, clock, upper, lower in ((0, "v(clk_e)", "v(d_even)", "v(d_even_lower)"),
                                       (1, "v(clk_o)", "v(d_odd)", "v(d_odd_lower)")):
        times = measure.crossings(t, wave[clock], vdd / 2, "rise")
        times = times[times + 100e-12 < t[-1]]
        high = measure.logic_levels(t, wave[upper], times + 100e-12, vdd / 2, vdd)
        middle = measure.logic_levels(t, wave[lower], times + 100e-12, vdd / 2, vdd)
        rows += [(when, phase, int(u), int(m)) for when, u, m in zip(times, high, middle)]
    rows.sort()
    columns = list(zip(*rows))
    return (np.array(columns[0]), np.array(columns[1]),
            ternary.symbols_from_decisions(np.array(columns[2]), np.array(columns[3])))


def eye_plot(wave, record, timing, path):
    """v(inp) of a PAM3 lane run folded on every decision past the idle symbols and before the tail.

    The traces take the colour of the symbol that the slicers decided, so a wrong decision shows
    in the wrong colour. Each phase is folded on the mean sampling delay of its two slicers.
    """
    t = wave["time"]
    instants, phases, received = decisions(wave, {"vdd": record.vdd})
    cursor = main_cursor_delay(record) / SPU * UI
    delays = np.asarray(record.sampling_delay, dtype=float)
    phase_delay = np.array([delays[:2].mean(), delays[2:].mean()])
    shown = (instants > timing.launch(IDLE_SYMBOLS) + cursor) & (instants + UI < t[-1] - TAIL_UI * UI)
    if np.count_nonzero(shown) < 2 * COMPARED_SYMBOLS // 3:
        raise ValueError(f"{np.count_nonzero(shown)} sampling edges between the idle symbols and the tail")
    instants, phases, received = instants[shown], phases[shown], received[shown]
    thresholds = {}
    for index, (name, label) in enumerate(zip(SLICERS, ("e+", "e−", "o+", "o−"))):
        own = instants[phases == index // 2] + delays[index]
        thresholds[label] = float(np.mean(measure.sample(t, wave[f"v(ref_{name})"], own)) + record.offsets[index])
    title = f"PAM3 lane at {record.corner}: v(inp) at the slicers, {len(received)} symbols, schematic"
    plots.pam3_eye(t, wave["v(inp)"], instants + phase_delay[phases], received, thresholds, title, path)
    return len(received)


def measure_lane(corner, wave, stimulus, timing, record, pair_start):
    """Bit errors, eye, margin, model agreement and energy of one PAM3 lane run.

    pair_start is the index of a sent symbol that begins a 3b2s pair.
    """
    t = wave["time"]
    instants, phases, received = decisions(wave, corner)
    cursor = main_cursor_delay(record) / SPU * UI

    # the first compared symbol begins a pair
    first = pair_start
    predicted = np.floor((instants - timing.launch(0) - cursor) / UI).astype(int)
    start = int(np.searchsorted(predicted, first))
    if start + COMPARED_SYMBOLS + 1 > len(received):
        raise ValueError(f"{len(received) - start} sampling edges after symbol {first}, not {COMPARED_SYMBOLS + 1}")
    guess = int(predicted[start])
    offset = pam3measure.align(stimulus.victim, received[start:start + COMPARED_SYMBOLS],
                               [guess + shift for shift in range(-2, 3)])
    # the window is decoded in the sender's pairs, so a lock between two pairs moves it on by a symbol
    if (offset - pair_start) % 2:
        start, offset = start + 1, offset + 1
    window = slice(start, start + COMPARED_SYMBOLS)
    sent_symbols = stimulus.victim[offset:offset + COMPARED_SYMBOLS]
    sent_bits, invalid_sent = ternary.decode(sent_symbols)
    if invalid_sent:
        raise ValueError("the sent symbols hold a low-low pair in the compared window")
    errors, compared, invalid = pam3measure.compare_decoded(sent_bits, received[window])

    # slicer inputs and references at each sampling instant, each slicer at its own delay
    instants, phases = instants[window], phases[window]
    at = instants[None, :] + np.asarray(record.sampling_delay)[:, None]
    values = np.stack([measure.sample(t, wave["v(inp)"], row) for row in at])
    references = np.stack([measure.sample(t, wave[f"v(ref_{name})"], row) for name, row in zip(SLICERS, at)])
    heights = pam3measure.eye_heights(values, sent_symbols, phases)
    margin = pam3measure.decision_margin(values, references, record.offsets, sent_symbols, phases)

    # the model on the deck's own symbols, neighbours and instants
    # the deck's lines hold after their last symbol, past the last sampling instant
    def held(symbols):
        return np.concatenate([symbols, np.full(TAIL_UI, symbols[-1], dtype=np.int8)])

    victim = held(stimulus.victim)
    model = pam3mer.pam3_superpose(record, victim, [held(line) for line in stimulus.aggressors], 0, len(victim) * SPU)
    grid = timing.launch(0) + np.arange(len(model)) * UI / SPU
    model_values = np.stack([measure.sample(grid, model, row) for row in at])
    model_heights = pam3measure.eye_heights(model_values, sent_symbols, phases)

    # energy of the IP's own rails over the compared symbols
    start_time = timing.launch(offset) + cursor
    stop_time = timing.launch(offset + COMPARED_SYMBOLS) + cursor
    vdd, vddq = corner["vdd"], corner["vddq"]
    energy = measure.energy_per_bit(t, [(vdd, wave["i(vdd_ip)"]), (vddq, wave["i(vddq_ip)"])], start_time,
                                    stop_time, compared)
    blocks = lane.block_energy(t, wave, corner, start_time, stop_time, compared)
    print("# energy by block, pJ/bit: " + ", ".join(f"{block} {value * 1e12:.4f}" for block, value in blocks.items())
          + f"; together {sum(blocks.values()) * 1e12:.4f} against the rails' {energy * 1e12:.4f}")
    for (eye, phase), value in sorted(heights.items()):
        print(f"# {eye} eye, {'even' if phase == 0 else 'odd'} phase: {value * 1e3:.1f} mV on transistors, "
              f"{model_heights[eye, phase] * 1e3:.1f} mV in the model")
    eye = min(heights.values())
    model_eye = min(model_heights.values())
    return {
        "bit_errors": errors,
        "bits_compared": compared,
        "invalid_pairs": invalid,
        "eye_height_mv": eye * 1e3,
        "decision_margin_mv": margin * 1e3,
        "model_eye_height_mv": model_eye * 1e3,
        "model_error_pct": abs(model_eye - eye) / abs(eye) * 100,
        "energy_pj_per_bit": energy * 1e12,
        **{f"energy_{block}_pj_per_bit": value * 1e12 for block, value in blocks.items()},
    }


def main():
    started = time.time()
    corner = spice.corner_environment()
    folder = Path(corner["dir"])
    timing = Timing()
    mismatch = slicer_mismatch()
    weight = FFE_WEIGHT
    share = MID_SHARE[corner["corner"]] if corner["corner"] in MID_SHARE else MID_SHARE["tt"]
    print(f"# pam3 at {corner['corner']}: FFE weight {weight}/32, mid share {share}/64; slicer mismatch seed "
          f"{MISMATCH_SEED}, {MISMATCH_SIGMA * 1e3:.0f} mV sigma a device, {IMPOSED_OFFSET * 1e3:.0f} mV more on "
          "the even + input device")

    # characterisation
    record = characterise_pam3(corner, folder / "characterisation", mismatch, weight, share)
    record.to_json(folder / "characterisation.json",
                   generated=f"by the pam3 bench at {corner['corner']} (python3 -m dilinkscan.pam3lane)")
    characterised = time.time()
    print(f"# PAM3 edge fit residual {record.pam3.residual_rms * 1e3:.2f} mV rms over {EDGE_SYMBOLS} symbols")
    for name, seconds in record.extra["cpu_seconds"].items():
        print(f"# ngspice CPU time of characterisation deck {name}: {seconds:.0f} s")

    # dq_logic trains in PAM3 on the model
    trained = logictrain.train_pam3(record, folder / "logic", weight=weight, share=share, zq_bypass=False)
    print(f"# dq_logic {'READY' if trained.ready else 'FAILED'} (cause {trained.cause}) in PAM3: delay "
          f"{trained.dly_code}, thresholds {' '.join(str(code) for code in trained.thr_codes)} (e+ e- o+ o-)")
    print(f"training_ready = {int(trained.ready)}")
    if not trained.ready:
        print("pam3 bench: dq_logic did not reach READY on the PAM3 model", file=sys.stderr)
        return 1
    end_codes = lane.dac_end_codes(record, trained, pam3=True)

    # the model's eye at an estimated 1e-12, at the trained codes
    estimated = time.process_time()
    eye = pam3eye.estimate(record, (tuple(trained.thr_codes), int(trained.dly_code)))
    pam3eye.report(eye)
    pam3eye.bathtub_plot(eye, pam3eye.plot_title(eye, corner["corner"]), folder / "pam3_bathtub.png")
    print(f"# the estimate took {time.process_time() - estimated:.0f} CPU-s")

    symbols = tx_symbols(trained.tx_cycles)
    print(f"# the lane sends {len(symbols)} symbols of dq_logic's tx streams, 3b2s of PRBS7 in pairs from the first")
    found = {"zpd": trained.zpd_leg, "zpu": trained.zpu_leg, "ztt": trained.ztt, "slew": trained.slew}
    print(f"# dq_logic's codes: zpd {found['zpd']:016b}, zpu {found['zpu']:016b}, ztt {found['ztt']}, "
          f"slew setting {found['slew']}")
    # the edges were characterised with the reference rule's codes, so the logic must agree with it
    if found != record.extra["pam3_codes"]:
        print(f"pam3 bench: dq_logic's codes {found} differ from the characterisation's {record.extra['pam3_codes']}",
              file=sys.stderr)
        return 1
    codes = Pam3Codes(threshold=tuple(trained.thr_codes), delay=int(trained.dly_code), **found)
    stimulus = lane_stimulus(mismatch, symbols)

    # the transistor lane
    tstop = timing.launch(stimulus.symbols) + TAIL_UI * UI
    spice.run(lane_deck(corner, stimulus, codes, timing, tstop, SAVES, "pam3.txt"), folder / "lane", "pam3",
              ["pam3.txt"], timeout=DECK_TIMEOUT)
    finished = time.time()
    wave = waveform.read_wrdata(folder / "lane" / "pam3.txt")
    figures = measure_lane(corner, wave, stimulus, timing, record, IDLE_SYMBOLS)
    figures["dac_end_codes"] = end_codes
    shown = eye_plot(wave, record, timing, folder / "pam3_eye.png")
    print(f"# eye plot of {shown} symbols in pam3_eye.png")
    figures["clock_instant_error_ps"] = lane.clock_instant_error(wave, corner, timing, record, codes.delay) * 1e12
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# wall time: characterisation {characterised - started:.0f} s, training and lane deck "
          f"{finished - characterised:.0f} s")
    print(f"# ngspice CPU time {sum(spice.CPU_SECONDS.values()):.0f} s, of which the lane deck "
          f"{spice.CPU_SECONDS[str(folder / 'lane' / 'pam3')]:.0f} s; every child process "
          f"{children.ru_utime + children.ru_stime:.0f} s, the bench itself {own.ru_utime + own.ru_stime:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
