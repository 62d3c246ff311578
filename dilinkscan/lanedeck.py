"""Transistor decks of the lane: TX, channel, RX and WCK path around one stimulus."""

from dataclasses import dataclass, field

import numpy as np

from dilinkscan import spice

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
    for polarity, sign in (("wckt", 1), ("wckc", -1)):
        points = [(0.0, "{vddq/2}")]
        previous = "{vddq/2}"
        for index, edge in enumerate(edges):
            level = "{vddq}" if (index % 2 == 0) == (sign > 0) else "0"
            points += [(edge - EDGE / 2, previous), (edge + EDGE / 2, level)]
            previous = level
        text = "\n".join(f"+ {time * 1e12:.3f}p {value}" for time, value in points)
        lines += [f"V{polarity} {polarity}_src 0 PWL(\n{text})", f"R{polarity} {polarity}_src {polarity}_tx 40"]
    return lines


def mismatch_parameters(values):
    return " ".join(f"{name}={value:.6g}" for name, value in sorted(values.items()))


def lane_deck(corner, stimulus, codes, timing, tstop, saves, output, behavioural=()):
    """The whole lane as one ngspice deck."""
    lines = [
        f"dilinkscan lane at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
    ]
    for name in TX_CELLS + RX_CELLS:
        lines.append(f".include {spice.circuit(name)}")
    lines.append(f".include {spice.circuit('channel')}")
    lines.append(BENCH_CELLS)

    lines += [
        "* supplies: IP rails apart from bench rails, so energy counts the IP alone",
        "Vdd_ip vdd 0 {vdd}",
        "Vddq_ip vddq 0 {vddq}",
        "Vdd_bench vdd_bench 0 {vdd}",
        "Vddq_bench vddq_bench 0 {vddq}",
        "",
        "* transmitter",
    ]
    lines += word_sources(stimulus.victim, timing, int(tstop // WORD) + 2)
    for name, period, rise in (("clk2", 8 * UI, timing.clk2_rise), ("clk4", 4 * UI, timing.clk4_rise),
                               ("clk8", 2 * UI, timing.clk8_rise)):
        lines += clock_source(name, period, rise)
        lines += clock_source(name + "b", period, rise, invert=True)
    lines += [
        "Xtree d0 d1 d2 d3 d4 d5 d6 d7 clk2 clk2b clk4 clk4b clk8 clk8b q vdd 0 mux_tree",
        f"Xdriver q {code_nodes(codes.zpd, 8)} {code_nodes(codes.zpu, 8)} pad_tx vddq vdd 0 driver",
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
    slicers = ("ep", "em", "op", "om")
    for index, name in enumerate(slicers):
        clock = "clk_e" if name[0] == "e" else "clk_o"
        lines.append(
            f"Xdac_{name} {code_nodes(codes.threshold[index], 6)} ref_{name} vddq vdd 0 threshold_dac"
        )
        parameters = mismatch_parameters(stimulus.mismatch.get(name, {}))
        lines.append(f"Xslicer_{name} inp ref_{name} {clock} {name}_p {name}_n vdd 0 slicer {parameters}")
    lines += [
        "Xdfe ep_p ep_n em_p em_n op_p op_n om_p om_n clk_e clk_eb clk_o clk_ob 0 0 d_even d_odd vdd 0 dfe_select",
        "Xload_even d_even vdd_bench 0 bench_load",
        "Xload_odd d_odd vdd_bench 0 bench_load",
        "",
        "* WCK path",
        "Rterm_wckt wckt_rx vddq {60*rscale}",
        "Rterm_wckc wckc_rx vddq {60*rscale}",
        "Xwck_receiver wckt_rx wckc_rx ck vdd 0 wck_receiver",
        f"Xdelay ck {code_nodes(codes.delay, 7)} ckd vdd 0 delay_line",
        "Xclock ckd clk_e clk_eb clk_o clk_ob vdd 0 clock_buffer",
        "",
    ]
    lines += spice.transient(tstop, saves, output)
    return "\n".join(lines) + "\n"
