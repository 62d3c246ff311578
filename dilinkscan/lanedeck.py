"""Transistor decks of the lane: TX, channel, RX and WCK path around one stimulus."""

import re
from dataclasses import dataclass, field

import numpy as np

from dilinkscan import spice, ternary

UI = 62.5e-12
WORD = 8 * UI
EDGE = 15e-12

TX_CELLS = ("mux_tree", "driver")
RX_CELLS = ("termination",)


@dataclass
class Codes:
    threshold: tuple = (32, 32, 32, 32)
    delay: int = 64
    zpd: int = 0
    zpu: int = 0
    ztt: int = 0
    slew: int = 0


@dataclass
class Timing:
    """Bench timing, in seconds: clock rising edges (mid-swing), word changes, neighbours and WCK."""

    clk2_rise: float = 200e-12
    clk4_rise: float = 30e-12
    clk8_rise: float = 80e-12
    word_change: float = 575e-12
    first_bit: float = 330e-12
    aggressor_launch: float = 330e-12
    wck_rise: float = 0.0

    def launch(self, bit):
        """When bit n leaves the mux tree."""
        return self.first_bit + bit * UI


@dataclass
class Stimulus:
    victim: np.ndarray
    aggressors: tuple
    bits: int
    mismatch: dict = field(default_factory=dict)


def pwl(times, levels, edge):
    """Piecewise-linear source text that holds each level and ramps in `edge`."""
    points = [(0.0, levels[0])]
    for time, level, previous in zip(times[1:], levels[1:], levels[:-1]):
        if level != previous:
            points.append((time, previous))
            points.append((time + edge, level))
    lines = []
    for time, value in points:
        lines.append(f"+ {time * 1e12:.3f}p {value}")
    return "\n".join(lines)


def bits_to_levels(bits, high):
    return [high if bit else "0" for bit in bits]


def code_nodes(value, width):
    return " ".join("vdd" if (value >> index) & 1 else "0" for index in range(width))


def nrz_streams(data):
    """The driver's group inputs in NRZ: every group on the one data node."""
    return (data,) * 4


def driver_instance(codes, streams, pad="pad_tx", name="driver", vddq="vddq"):
    """The driver on its streams a, b, a_post and b_post, with codes' 16-bit leg codes zpd and zpu and slew setting."""
    if len(streams) != 4:
        raise ValueError(f"the driver takes four streams (a, b, a_post, b_post), not {len(streams)}")
    for leg in (codes.zpd, codes.zpu):
        ternary.leg_units(leg)
    return (f"X{name} {' '.join(streams)} {code_nodes(codes.zpd, ternary.LEG_BITS)} "
            f"{code_nodes(codes.zpu, ternary.LEG_BITS)} {code_nodes(codes.slew, 2)} {pad} {vddq} vdd 0 driver")


def _elements(text, cell):
    """Ports and element lines (comments dropped, continuations joined) of one subcircuit in a netlist."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of subcircuit {cell}")
    ends = [index for index in range(starts[0] + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return lines[starts[0]].split()[2:], lines[starts[0] + 1:ends[0]]


SEGMENT = "driver_segment"
SEGMENT_SUM = "driver_segment_sum"


def segment_sum(text):
    """driver_segment as one segment of weight w standing for copies segments whose weights sum to w.

    Elements sized by w (nfin or resistance) take the summed w as they are. Elements of fixed size
    (the 1-fin enable inverters and leg holders, and the local wiring) carry m={copies}, so each
    keeps its count.
    """
    ports, elements = _elements(text, SEGMENT)
    lines = [f".subckt {SEGMENT_SUM} {' '.join(ports)} copies=1"]
    for element in elements:
        if element[0].upper() not in "NRC" or re.search(r"\bm\s*=", element, re.IGNORECASE):
            raise ValueError(f"{SEGMENT} element that copies cannot multiply: {element}")
        sized = any(re.search(r"\bw\b", field) for field in element.split()[3:])
        lines.append(element if sized else f"{element} m={{copies}}")
    return lines + [f".ends {SEGMENT_SUM}"]


def summed_driver(codes, streams, pad="pad_tx", name="driver", vddq="vddq"):
    """The driver's segments with every set on the same nodes (stream, enables) as one driver_segment_sum.

    In PAM3 the four groups carry different streams, so identical segments are rare, but within a
    group the segments that share their enables differ only in weight. Each such set runs as one
    segment of the summed weight.
    """
    nodes = driver_instance(codes, streams, pad, name, vddq).split()[1:-1]
    ports, elements = _elements(spice.circuit("driver").read_text(), "driver")
    if len(ports) != len(nodes):
        raise ValueError(f"driver has {len(ports)} ports, the deck connects {len(nodes)}")
    connection = dict(zip(ports, nodes))
    summed = {}
    for element in elements:
        fields = element.split()
        parameters = [field for field in fields[1:] if "=" in field and field.lower() != "params:"]
        terminals = [field for field in fields[1:] if "=" not in field and field.lower() != "params:"]
        weights = [field.split("=", 1)[1] for field in parameters if field.split("=", 1)[0].lower() == "w"]
        if fields[0][0].upper() != "X" or terminals[-1] != SEGMENT or len(parameters) != 1 or len(weights) != 1:
            raise ValueError(f"driver element other than a {SEGMENT} of weight w: {element}")
        key = tuple(connection.get(node, f"{name}_{node}") for node in terminals[:-1])
        summed.setdefault(key, []).append((fields[0][1:], int(weights[0])))
    lines = []
    for terminals, segments in summed.items():
        weight = sum(weight for _, weight in segments)
        lines.append(" ".join([f"X{name}_{segments[0][0]}", *terminals, SEGMENT_SUM, f"w={weight}",
                               f"copies={len(segments)}"]))
    return lines


BENCH_CELLS = """
* receiver of a decided bit: one inverter and its wire
.subckt bench_load in vdd vss
Nload_p out in vdd vdd pmos_rvt l=20n nfin=1
Nload_n out in vss vss nmos_rvt l=20n nfin=1
Cwire in vss 1f
.ends bench_load
"""


def word_sources(bits, timing, words):
    """Eight bench sources for the mux tree inputs; d0 of each word leaves first."""
    lines = []
    times = [0.0] + [timing.word_change + (word - 1) * WORD - EDGE / 2 for word in range(1, words)]
    for lane in range(8):
        levels = []
        for word in range(words):
            index = word * 8 + lane
            levels.append("{vdd}" if index < len(bits) and bits[index] else "0")
        lines.append(f"Vd{lane} d{lane}_src 0 PWL(\n{pwl(times, levels, EDGE)})")
        lines.append(f"Rd{lane} d{lane}_src d{lane} 100")
    return lines


def clock_source(name, period, rise, invert=False, resistance=50):
    """Square wave with 15 ps edges behind 50 ohm; `rise` is its mid-swing rising edge."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    delay = (rise - EDGE / 2) % period
    return [
        f"V{name} {name}_src 0 PULSE({low} {high} {delay * 1e12:.3f}p {EDGE * 1e12:.1f}p "
        f"{EDGE * 1e12:.1f}p {(period / 2 - EDGE) * 1e12:.3f}p {period * 1e12:.3f}p)",
        f"R{name} {name}_src {name} {resistance}",
    ]


def line_source(name, bits, launch, node):
    """A neighbour's bench driver, 40 ohm behind a 15 ps edge, bit n centred on launch + n UI."""
    times = [0.0] + [launch + index * UI - EDGE / 2 for index in range(1, len(bits))]
    levels = bits_to_levels(bits, "{vddq}")
    return [
        f"V{name} {name}_src 0 PWL(\n{pwl(times, levels, EDGE)})",
        f"R{name} {name}_src {node} 40",
    ]


def wck_sources(timing, tstop):
    """WCK_t and WCK_c bench drivers, 40 ohm and 15 ps edges, starting from mid-level.

    The receiver's input coupling settles within a few cycles from mid-level, where a start from
    the rails leaves it unbalanced for about a nanosecond.
    """
    lines = []
    first = timing.wck_rise % (2 * UI)
    edges = np.arange(first, tstop, UI)

    # An edge whose ramp starts at or before 0 would repeat the first PWL time point
    keep = edges - EDGE / 2 > 0
    edges, start_index = edges[keep], int(np.argmax(keep))
    for polarity, sign in (("wckt", 1), ("wckc", -1)):
        points = [(0.0, "{vddq/2}")]
        previous = "{vddq/2}"
        for index, edge in enumerate(edges, start=start_index):
            level = "{vddq}" if (index % 2 == 0) == (sign > 0) else "0"
            points += [(edge - EDGE / 2, previous), (edge + EDGE / 2, level)]
            previous = level
        text = "\n".join(f"+ {time * 1e12:.3f}p {value}" for time, value in points)
        lines += [f"V{polarity} {polarity}_src 0 PWL(\n{text})", f"R{polarity} {polarity}_src {polarity}_tx 40"]
    return lines


def mismatch_parameters(values):
    return " ".join(f"{name}={value:.6g}" for name, value in sorted(values.items()))


def stage3_sources(bits, timing, tstop, settle=20e-12):
    """Bench sources for the last mux stage's even and odd inputs, as the 4:2 stage would feed them.

    The even input carries bit 2k through the clk8 low phase before bit 2k launches, and changes
    just after the stage closes on the bit before; the odd input does the same half a period later.
    The last bit is held to tstop on both inputs, since two different held levels would alternate.
    """
    lines = []
    bits = np.asarray(bits)
    count = max(len(bits), int(np.ceil((tstop - timing.launch(0)) / UI)) + 2)
    bits = np.concatenate([bits, np.full(count - len(bits), bits[-1])])
    for name, parity in (("bits_even", 0), ("bits_odd", 1)):
        stream = bits[parity::2]
        times = [0.0] + [timing.launch(parity + 2 * k) - 2 * UI + settle for k in range(1, len(stream))]
        times = [time for time in times if time < tstop]
        levels = bits_to_levels(stream[:len(times)], "{vdd}")
        lines.append(f"V{name} {name}_src 0 PWL(\n{pwl(times, levels, EDGE)})")
        lines.append(f"R{name} {name}_src {name} 100")
    return lines


def _head(title, corner, cells):
    lines = [f"{title} at {corner['corner']}", f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {spice.circuit(name)}" for name in cells]
    lines += [f".include {spice.circuit('channel')}", BENCH_CELLS]
    # The operating point at ff can end in NaN without it (termination at its ZQ code, 79); 10 Gohm
    # a node is 70 pA at VDD, far below any current that the decks measure
    lines += [".option rshunt=1e10", ""]
    lines += [
        "* supplies: IP rails apart from bench rails, so energy counts the IP alone",
        "Vdd_ip vdd 0 {vdd}",
        "Vddq_ip vddq 0 {vddq}",
        "Vdd_bench vdd_bench 0 {vdd}",
        "Vddq_bench vddq_bench 0 {vddq}",
        "",
    ]
    return lines


def _line_and_neighbours(stimulus, codes, timing, tstop):
    # Segments of equal enables run as one of their summed weight. With every device of the merged
    # segments at m={copies} the edge deck found no operating point at ff.
    lines = ["* driver, segments of equal enables as one"]
    lines += segment_sum(spice.circuit(SEGMENT).read_text())
    lines += summed_driver(codes, nrz_streams("q"))
    lines += [
        "Xpad_tx pad_tx 0 pad",
        "",
        "* neighbours and WCK, bench drivers",
    ]
    lines += line_source("agg1", stimulus.aggressors[0], timing.aggressor_launch, "agg1_tx")
    lines += line_source("agg2", stimulus.aggressors[1], timing.aggressor_launch, "agg2_tx")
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


def _slicers(mismatch, reference):
    lines = []
    for name in ("ep", "em", "op", "om"):
        clock = "clk_e" if name[0] == "e" else "clk_o"
        lines += reference(name)
        parameters = mismatch_parameters(mismatch.get(name, {}))
        lines.append(f"Xslicer_{name} inp ref_{name} {clock} {name}_p {name}_n vdd 0 slicer {parameters}")
    return lines + [
        "Xdfe ep_p ep_n em_p em_n op_p op_n om_p om_n clk_e clk_eb clk_o clk_ob 0 0 "
        "d_even d_odd d_even_lower d_odd_lower vdd 0 dfe_select",
        "Xload_even d_even vdd_bench 0 bench_load",
        "Xload_odd d_odd vdd_bench 0 bench_load",
        "Xload_even_lower d_even_lower vdd_bench 0 bench_load",
        "Xload_odd_lower d_odd_lower vdd_bench 0 bench_load",
        "",
    ]


def _wck_path(codes):
    return [
        "* WCK path",
        "Rterm_wckt wckt_rx vddq {60*rscale}",
        "Rterm_wckc wckc_rx vddq {60*rscale}",
        "Xwck_receiver wckt_rx wckc_rx ck vdd 0 wck_receiver",
        f"Xdelay ck {code_nodes(codes.delay, 7)} ckd vdd 0 delay_line",
        "Xclock ckd clk_e clk_eb clk_o clk_ob vdd 0 clock_buffer",
        "",
    ]


# Blocks of the lane deck whose supply currents are metered, by instance name
BLOCKS = {
    "serialiser": ("Xtree",),
    "driver": ("Xdriver",),
    "termination": ("Xtermination",),
    "receiver": ("Xslicer_", "Xdfe", "Xdac_"),
    "clocking": ("Rterm_wckt", "Rterm_wckc", "Xwck_receiver", "Xdelay", "Xclock"),
}
RAILS = ("vdd", "vddq")
METERS = (("serialiser", "vdd"), ("driver", "vdd"), ("driver", "vddq"), ("termination", "vdd"),
          ("termination", "vddq"), ("receiver", "vdd"), ("receiver", "vddq"), ("clocking", "vdd"),
          ("clocking", "vddq"))


def meter_name(block, rail):
    return f"vmeter_{block}_{rail}"


def metered(lines):
    """Each block's instances moved onto their own supply nodes, behind 0 V meters from vdd and vddq."""
    result = []
    used = set()
    for line in lines:
        fields = line.split()
        block = next((name for name, prefixes in BLOCKS.items()
                      if fields and fields[0].startswith(prefixes)), None)
        if block is not None:
            rails = [field for field in fields if field in RAILS]
            used.update((block, rail) for rail in rails)
            line = " ".join(f"{field}_{block}" if field in RAILS else field for field in fields)
        result.append(line)
    if used != set(METERS):
        missing = sorted(f"{block} on {rail}" for block, rail in set(METERS) - used)
        extra = sorted(f"{block} on {rail}" for block, rail in used - set(METERS))
        raise ValueError(f"lane deck supplies differ from the meters: missing {missing}, unmetered {extra}")
    meters = ["* supply meters, one a block and rail"]
    meters += [f"{meter_name(block, rail)} {rail} {rail}_{block} 0" for block, rail in METERS]
    return result + meters + [""]


def lane_deck(corner, stimulus, codes, timing, tstop, saves, output):
    """The whole lane as one ngspice deck, with each block's supply current metered."""
    lines = _head("dilinkscan lane", corner, TX_CELLS + RX_CELLS)
    lines.append("* transmitter")
    lines += word_sources(stimulus.victim, timing, int(tstop // WORD) + 2)
    for name, period, rise in (("clk2", 8 * UI, timing.clk2_rise), ("clk4", 4 * UI, timing.clk4_rise),
                               ("clk8", 2 * UI, timing.clk8_rise)):
        lines += clock_source(name, period, rise)
        lines += clock_source(name + "b", period, rise, invert=True)
    lines.append("Xtree d0 d1 d2 d3 d4 d5 d6 d7 clk2 clk2b clk4 clk4b clk8 clk8b q vdd 0 mux_tree")
    lines += _line_and_neighbours(stimulus, codes, timing, tstop)

    def dac(name):
        index = ("ep", "em", "op", "om").index(name)
        return [f"Xdac_{name} {code_nodes(codes.threshold[index], 6)} ref_{name} vddq vdd 0 threshold_dac"]

    lines += _slicers(stimulus.mismatch, dac)
    lines += _wck_path(codes)
    lines = metered(lines)
    lines += spice.transient(tstop, saves, output)
    return "\n".join(lines) + "\n"


# The DACs hold one code through the edge deck, so a bench level behind 56 kohm and 20 fF stands in
# for each. The ladder's own output is 62 kohm, but with 62 kohm here the clock pin deck at ss found
# no transient operating point, and it solves with 56 kohm.
DAC_RESISTANCE = "{56k*rscale}"
DAC_CAPACITANCE = "{20f*cscale}"


def bench_reference(name):
    return [f"Vref_{name} ref_{name}_src 0 {{0.7*vddq}}", f"Rref_{name} ref_{name}_src ref_{name} {DAC_RESISTANCE}",
            f"Cref_{name} ref_{name} 0 {DAC_CAPACITANCE}"]


def edge_deck(corner, stimulus, codes, timing, tstop, saves, output, clock_rise):
    """The edge characterisation deck: the victim from its last mux stage, both neighbours, clocked slicers.

    A bench clock with 15 ps edges behind 200 ohm stands in for the delay line's output, rising at
    clock_rise, and each slicer output drives a bench inverter in place of dfe_select. The line's
    waveform does not see either, and leaving the WCK path and dfe_select out saves a third of the run.
    """
    lines = _head("dilinkscan edges", corner, ("driver",) + RX_CELLS)
    lines.append("* transmitter from the last mux stage")
    lines += stage3_sources(stimulus.victim, timing, tstop)
    lines += clock_source("clk8", 2 * UI, timing.clk8_rise)
    lines += clock_source("clk8b", 2 * UI, timing.clk8_rise, invert=True)
    lines.append("Xthird bits_even bits_odd clk8 clk8b q vdd 0 mux_stage3")

    # The side that the stage passes is always the one holding, so its operating point can settle on
    # either level; we hold both latches at the first bits for it, and the line starts settled there
    high = corner["vdd"]
    lines += [f".ic v(xthird.a_store)={high if stimulus.victim[0] else 0} "
              f"v(xthird.b_store)={high if stimulus.victim[1] else 0}"]
    lines += _line_and_neighbours(stimulus, codes, timing, tstop)
    for node in ("wckt_rx", "wckc_rx"):
        lines.append(f"Rterm_{node} {node} vddq {{60*rscale}}")

    lines.append("* delay line output stand-in")
    lines += clock_source("ckd", 2 * UI, clock_rise, resistance=200)
    lines.append("Xclock ckd clk_e clk_eb clk_o clk_ob vdd 0 clock_buffer")
    for name in ("ep", "em", "op", "om"):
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


def clock_pin_deck(corner, mismatch, codes, timing, tstop, saves, output):
    """The WCK path from the pins through its channel copies into the slicer clocks, lines held idle.

    The slicers, dfe_select and the clock buffer load the clocks as in the lane, so clk_e and clk_o
    here give the absolute sampling instants of one delay code in the lane's time base.
    """
    lines = _head("dilinkscan clock pin", corner, RX_CELLS)
    lines += ["* WCK, bench drivers; the data lines idle high"]
    lines += wck_sources(timing, tstop)
    for node in ("pad_tx", "agg1_tx", "agg2_tx", "wckt_tx", "wckc_tx", "agg1_rx", "agg2_rx", "wckt_rx", "wckc_rx"):
        lines.append(f"Xpad_{node} {node} 0 pad")
    lines += [
        "Ridle_dq pad_tx vddq_bench 60",
        "Ridle_agg1 agg1_tx vddq_bench 40",
        "Ridle_agg2 agg2_tx vddq_bench 40",
        "Rterm_agg1 agg1_rx vddq_bench {60*rscale}",
        "Rterm_agg2 agg2_rx vddq_bench {60*rscale}",
        "Xchannel pad_tx agg1_tx agg2_tx wckt_tx wckc_tx inp agg1_rx agg2_rx wckt_rx wckc_rx 0 channel",
        "",
        "* receiver",
        "Xpad_rx inp 0 pad",
        f"Xtermination inp {code_nodes(codes.ztt, 8)} vddq vdd 0 termination",
    ]

    lines += _slicers(mismatch, bench_reference)
    lines += _wck_path(codes)
    lines += spice.transient(tstop, saves, output)
    return "\n".join(lines) + "\n"
