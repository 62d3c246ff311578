"""Transistor decks of the PAM3 lane: four streams through the transmitter, the channel and the receiver."""

from dataclasses import dataclass, field

import numpy as np

from dilinkscan import spice, ternary
from dilinkscan.lanedeck import (EDGE, RX_CELLS, SEGMENT, UI, WORD, Timing, bench_reference, clock_source,
                                 _head, _wck_path, code_nodes, metered, mismatch_parameters, pwl, segment_sum,
                                 summed_driver, wck_sources)

STREAMS = ("a", "b", "a_post", "b_post")
# driver group inputs, one a stream
GROUP_INPUTS = ("qa", "qb", "qpa", "qpb")
SLICERS = ("ep", "em", "op", "om")
LEVEL_TEXT = {ternary.LOW: "0", ternary.MID: "{vddq/2}", ternary.HIGH: "{vddq}"}
TX_CELLS = ("mux_tree", "tx_pam3", "driver")
PAM3_MODE = "vdd vdd"
# The clock buffer delays clk8 by about 18 ps at tt and 22 ps at ss, so the last stages' inputs
# change 40 ps after the bench's closing edge, still well inside the next half period
STAGE3_SETTLE = 40e-12


@dataclass
class Pam3Codes:
    """Codes of the PAM3 lane; zpd and zpu are 16-bit leg codes of the driver's four groups."""

    threshold: tuple = (32, 32, 32, 32)
    delay: int = 64
    zpd: int = 0
    zpu: int = 0
    ztt: int = 0
    slew: int = 0


@dataclass
class Pam3Stimulus:
    victim: np.ndarray
    aggressors: tuple
    symbols: int
    mismatch: dict = field(default_factory=dict)
    # the streams' values before symbol 0, which set the first post-tap symbols
    before: int = ternary.HIGH


def streams(symbols, before=ternary.HIGH):
    """The four driver streams of a symbol sequence, as dq_logic sends them."""
    a, b = ternary.thermometer(symbols)
    a_before, b_before = ternary.thermometer([before])
    a_post, b_post = ternary.post_streams(a, b, int(a_before[0]), int(b_before[0]))
    return {"a": a, "b": b, "a_post": a_post, "b_post": b_post}


def held_streams(stimulus, count):
    """The victim's four streams over `count` symbols, the last symbol held after the sequence.

    The line must then sit at the last symbol's own level, as the model takes it. Holding each
    stream at its own last bit instead leaves the post tap on the symbol before the last, so a
    sequence ending in MID, LOW would hold the pair (MID, LOW), about 37 mV below LOW at tt.
    """
    victim = _symbols(stimulus.victim, "victim symbols")
    if count < len(victim):
        raise ValueError(f"{count} symbols of streams cut the victim's {len(victim)}")
    victim = np.concatenate([victim, np.full(count - len(victim), victim[-1])])
    return streams(victim, stimulus.before)


def _symbols(values, name):
    values = np.asarray(values, dtype=np.int64)
    if values.ndim != 1 or values.size == 0 or np.any((values < ternary.LOW) | (values > ternary.HIGH)):
        raise ValueError(f"{name} must be a sequence of symbols 0 to 2")
    return values


def pam3_line_source(name, symbols, launch, node):
    """A neighbour's bench driver sending PAM3, 40 ohm behind 15 ps edges, symbol n centred on launch + n UI."""
    symbols = _symbols(symbols, f"{name} symbols")
    times = [0.0] + [launch + index * UI - EDGE / 2 for index in range(1, len(symbols))]
    levels = [LEVEL_TEXT[int(symbol)] for symbol in symbols]
    return [f"V{name} {name}_src 0 PWL(\n{pwl(times, levels, EDGE)})", f"R{name} {name}_src {node} 40"]


def stream_word_sources(stream, bits, timing, words):
    """Eight bench sources for one mux tree's inputs; d0 of each word leaves first."""
    lines = []
    times = [0.0] + [timing.word_change + (word - 1) * WORD - EDGE / 2 for word in range(1, words)]
    for lane in range(8):
        levels = []
        for word in range(words):
            index = word * 8 + lane
            levels.append("{vdd}" if index < len(bits) and bits[index] else "0")
        lines.append(f"V{stream}_d{lane} {stream}_d{lane}_src 0 PWL(\n{pwl(times, levels, EDGE)})")
        lines.append(f"R{stream}_d{lane} {stream}_d{lane}_src {stream}_d{lane} 100")
    return lines


def stream_stage3_sources(stream, bits, timing, tstop, settle=20e-12):
    """Bench sources for one last mux stage's even and odd inputs, as the 4:2 stage would feed them."""
    lines = []
    bits = np.asarray(bits)
    count = max(len(bits), int(np.ceil((tstop - timing.launch(0)) / UI)) + 2)
    bits = np.concatenate([bits, np.full(count - len(bits), bits[-1])])
    for side, parity in (("even", 0), ("odd", 1)):
        stream_bits = bits[parity::2]
        times = [0.0] + [timing.launch(parity + 2 * k) - 2 * UI + settle for k in range(1, len(stream_bits))]
        times = [time for time in times if time < tstop]
        levels = ["{vdd}" if bit else "0" for bit in stream_bits[:len(times)]]
        node = f"{stream}_{side}"
        lines.append(f"V{node} {node}_src 0 PWL(\n{pwl(times, levels, EDGE)})")
        lines.append(f"R{node} {node}_src {node} 100")
    return lines


def _line_and_neighbours(stimulus, codes, timing, tstop):
    lines = ["* driver, each group's segments with the same enables as one"]
    lines += segment_sum(spice.circuit(SEGMENT).read_text())
    lines += summed_driver(codes, GROUP_INPUTS)
    lines += ["Xpad_tx pad_tx 0 pad", "", "* neighbours sending PAM3 and WCK, bench drivers"]
    lines += pam3_line_source("agg1", stimulus.aggressors[0], timing.aggressor_launch, "agg1_tx")
    lines += pam3_line_source("agg2", stimulus.aggressors[1], timing.aggressor_launch, "agg2_tx")
    lines += wck_sources(timing, tstop)
    for node in ("agg1_tx", "agg2_tx", "wckt_tx", "wckc_tx", "agg1_rx", "agg2_rx", "wckt_rx", "wckc_rx"):
        lines.append(f"Xpad_{node} {node} 0 pad")
    lines += [
        "Rterm_agg1 agg1_rx vddq_bench {60*rscale}",
        "Rterm_agg2 agg2_rx vddq_bench {60*rscale}",
        "",
        "* channel",
        "Xchannel pad_tx agg1_tx agg2_tx wckt_tx wckc_tx inp agg1_rx agg2_rx wckt_rx wckc_rx 0 channel",
        "",
        "* receiver",
        "Xpad_rx inp 0 pad",
        f"Xtermination inp {code_nodes(codes.ztt, 8)} vddq vdd 0 termination",
    ]
    return lines


def _receiver(mismatch, codes):
    """Four slicers on their DACs and dfe_select in its PAM3 mode, which passes every decision."""
    lines = []
    for index, name in enumerate(SLICERS):
        clock = "clk_e" if name[0] == "e" else "clk_o"
        lines.append(f"Xdac_{name} {code_nodes(codes.threshold[index], 6)} ref_{name} vddq vdd 0 threshold_dac")
        parameters = mismatch_parameters(mismatch.get(name, {}))
        lines.append(f"Xslicer_{name} inp ref_{name} {clock} {name}_p {name}_n vdd 0 slicer {parameters}")
    lines += [
        f"Xdfe ep_p ep_n em_p em_n op_p op_n om_p om_n clk_e clk_eb clk_o clk_ob {PAM3_MODE} "
        "d_even d_odd d_even_lower d_odd_lower vdd 0 dfe_select",
        "Xload_even d_even vdd_bench 0 bench_load",
        "Xload_odd d_odd vdd_bench 0 bench_load",
        "Xload_even_lower d_even_lower vdd_bench 0 bench_load",
        "Xload_odd_lower d_odd_lower vdd_bench 0 bench_load",
        "",
    ]
    return lines


def _clocks(timing):
    lines = []
    for name, period, rise in (("clk2", 8 * UI, timing.clk2_rise), ("clk4", 4 * UI, timing.clk4_rise),
                               ("clk8", 2 * UI, timing.clk8_rise)):
        lines += clock_source(name, period, rise)
        lines += clock_source(name + "b", period, rise, invert=True)
    return lines


def lane_deck(corner, stimulus, codes, timing, tstop, saves, output):
    """The whole PAM3 lane as one ngspice deck, with each block's supply current metered."""
    lines = _head("dilinkscan pam3 lane", corner, TX_CELLS + RX_CELLS)
    lines.append("* transmitter: four streams into the four mux trees")
    words = int(tstop // WORD) + 2
    for stream, bits in held_streams(stimulus, 8 * words).items():
        lines += stream_word_sources(stream, bits, timing, words)
    lines += _clocks(timing)
    inputs = " ".join(f"{stream}_d{lane}" for stream in STREAMS for lane in range(8))
    lines.append(f"Xtree {inputs} clk2 clk2b clk4 clk4b clk8 clk8b {' '.join(GROUP_INPUTS)} vdd 0 tx_pam3")
    lines += _line_and_neighbours(stimulus, codes, timing, tstop)
    lines += _receiver(stimulus.mismatch, codes)
    lines += _wck_path(codes)
    lines = metered(lines)
    lines += spice.transient(tstop, saves, output)
    return "\n".join(lines) + "\n"


def edge_deck(corner, stimulus, codes, timing, tstop, saves, output, clock_rise):
    """The PAM3 edge characterisation deck: four last mux stages into the driver, both neighbours in PAM3.

    As in the NRZ edge deck, a bench clock behind 200 ohm stands in for the delay line's output and
    each slicer output drives a bench inverter in place of dfe_select.
    """
    lines = _head("dilinkscan pam3 edges", corner, ("driver",) + RX_CELLS)
    lines.append("* transmitter from the four last mux stages, clocked through the serialiser's clock buffer")
    lines += _clocks(timing)
    lines += ["Xclocks clk2 clk2b clk4 clk4b clk8 clk8b tree_clk2 tree_clk2b tree_clk4 tree_clk4b tree_clk8 "
              "tree_clk8b vdd 0 tx_clock_buffer"]
    high = corner["vdd"]
    driven = held_streams(stimulus, max(len(stimulus.victim), int(np.ceil((tstop - timing.launch(0)) / UI)) + 2))
    for stream, output_node in zip(STREAMS, GROUP_INPUTS):
        bits = driven[stream]
        lines += stream_stage3_sources(stream, bits, timing, tstop, settle=STAGE3_SETTLE)
        lines.append(f"Xthird_{stream} {stream}_even {stream}_odd tree_clk8 tree_clk8b {output_node} vdd 0 "
                     "mux_stage3")
        # hold both latches at the first bits, so the line starts settled there
        lines.append(f".ic v(xthird_{stream}.a_store)={high if bits[0] else 0} "
                     f"v(xthird_{stream}.b_store)={high if bits[1] else 0}")
    lines += _line_and_neighbours(stimulus, codes, timing, tstop)
    for node in ("wckt_rx", "wckc_rx"):
        lines.append(f"Rterm_{node} {node} vddq {{60*rscale}}")

    lines.append("* delay line output stand-in")
    lines += clock_source("ckd", 2 * UI, clock_rise, resistance=200)
    lines.append("Xclock ckd clk_e clk_eb clk_o clk_ob vdd 0 clock_buffer")
    for name in SLICERS:
        clock = "clk_e" if name[0] == "e" else "clk_o"
        parameters = mismatch_parameters(stimulus.mismatch.get(name, {}))
        lines += bench_reference(name) + [
            f"Xslicer_{name} inp ref_{name} {clock} {name}_p {name}_n vdd 0 slicer {parameters}",
            f"Xload_{name}_p {name}_p vdd_bench 0 bench_load",
            f"Xload_{name}_n {name}_n vdd_bench 0 bench_load",
        ]
    lines.append("")
    lines += spice.transient(tstop, saves, output)
    return "\n".join(lines) + "\n"
