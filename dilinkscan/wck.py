"""The wck bench: every delay code on both edges, from the WCK pins to the slicer clocks."""

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dilinkscan import spice
from dilinkscan.measure import crossings
from dilinkscan.waveform import read_wrdata

PERIOD = 125e-12
CODES = 128
BITS = 7
START = 20e-12
WCK_EDGE = 50e-12
CODE_EDGE = 10e-12
CODE_RESISTANCE = 200
CODE_LEAD = 5e-12
# the WCK crossing at the pins lands up to 6 ps after the source's nominal edge
LATENCY_MARGIN = 12e-12
START_CYCLES = 8
SETTLE_TOLERANCE = 0.1e-12
SETTLE_PERIOD = 16
SETTLE_CYCLES = 1
CLOCK_LOAD = "5f"

LOADED_STAGES = 34

# probe nets in signal order, each less than half a period behind the one before
PROBE_NETS = (
    ["ck", "xdelay.in1"] + [f"xdelay.n{i}" for i in range(LOADED_STAGES + 1)] + ["xdelay.o1", "ckd", "clk_e"]
)
LAST_LOADED_NET = f"xdelay.n{LOADED_STAGES}"


class MeasurementError(RuntimeError):
    pass


@dataclass
class Latency:
    """WCK pins to clk_e at codes 0 and 127, and the stretch of it behind the last loaded node."""

    low: float
    high: float
    tail: float

    def at(self, code):
        return self.low + (self.high - self.low) * code / (CODES - 1)

    def exit_slack(self):
        """How long after the next code change an edge may reach clk_e and still be clean.

        An edge is clean once it has left the last loaded node before the next code starts to move.
        """
        return self.tail - CODE_EDGE


@dataclass
class Plan:
    """Codes in simulation order and the WCK cycles, in steps of half a cycle, that each one holds.

    A code that holds a whole number and a half of cycles hands the next code a window that
    opens with a falling launch, which is as good as a rising one.
    """

    codes: list
    cycles: list

    def first_cycles(self):
        firsts = [START_CYCLES]
        for count in self.cycles[:-1]:
            firsts.append(firsts[-1] + count)
        return firsts

    def change_times(self):
        """When each code is in place; the first is there from the operating point."""
        return [START + first * PERIOD - CODE_LEAD for first in self.first_cycles()]

    def stop(self, latency):
        return START + (self.first_cycles()[-1] + self.cycles[-1]) * PERIOD + latency


@dataclass
class Arrivals:
    """Per-code arrivals at the slicer clocks, in seconds.

    clk_e_rise is taken from the WCK_t - WCK_c rising zero crossing at the receiver pins that
    launched it, and clk_e_fall from the falling one. clk_o_rise is taken from the falling zero
    crossing that launched it plus half a period, so it reads as from the rising crossing before,
    about half a period after clk_e_rise.
    """

    codes: np.ndarray
    clk_e_rise: np.ndarray
    clk_e_fall: np.ndarray
    clk_o_rise: np.ndarray
    settle_cycles: int


# deck

def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def wck_sources():
    """WCK_t and WCK_c behind 40 ohm, both from mid-level so the receiver starts balanced.

    We leave the channel out. Slow 50 ps edges and source levels of 0.26 and 0.76 VDDQ give the
    0.39 to 0.60 V swing that the channel leaves at the pads at 8 GHz.
    """
    half = PERIOD / 2
    lines = []
    for name, first, second in (("wckt", "0.76", "0.26"), ("wckc", "0.26", "0.76")):
        points = [
            (0.0, "0.51"),
            (START, "0.51"),
            (START + WCK_EDGE / 2, first),
            (START + half - WCK_EDGE / 2, first),
            (START + half + WCK_EDGE / 2, second),
            (START + PERIOD - WCK_EDGE / 2, second),
            (START + PERIOD + WCK_EDGE / 2, first),
        ]
        text = " ".join(f"{time * 1e12:.3f}p {{{level}*vddq}}" for time, level in points)
        lines.append(f"V{name} {name}_src 0 PWL({text}) r={(START + WCK_EDGE / 2) * 1e12:.3f}p")
        lines.append(f"R{name} {name}_src {name}_rx 40")
    return lines


def code_sources(plan):
    lines = []
    changes = plan.change_times()
    for bit in range(BITS):
        levels = ["{vdd}" if code_bits(code)[bit] else "0" for code in plan.codes]
        points = [f"0 {levels[0]}"]
        for time, level, previous in zip(changes[1:], levels[1:], levels[:-1]):
            if level != previous:
                points.append(f"{(time - CODE_EDGE) * 1e12:.3f}p {previous}")
                points.append(f"{time * 1e12:.3f}p {level}")
        text = "\n".join("+ " + point for point in points)
        lines.append(f"Vcode{bit} code{bit}_src 0 PWL(\n{text})")
        lines.append(f"Rcode{bit} code{bit}_src b{bit} {CODE_RESISTANCE}")
    return lines


def deck(corner, plan, latency, output, saves):
    lines = [
        f"wck bench at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vddq vddq 0 {vddq}",
        "",
        "* WCK pins",
    ]
    lines += wck_sources()
    lines += [
        "Xpad_wckt wckt_rx 0 pad",
        "Xpad_wckc wckc_rx 0 pad",
        "Rterm_wckt wckt_rx vddq {60*rscale}",
        "Rterm_wckc wckc_rx vddq {60*rscale}",
        "",
        "* delay code, bench levels behind 200 ohm",
    ]
    lines += code_sources(plan)
    lines += [
        "",
        "* WCK path",
        "Xreceiver wckt_rx wckc_rx ck vdd 0 wck_receiver",
        "Xdelay ck b0 b1 b2 b3 b4 b5 b6 ckd vdd 0 delay_line",
        "Xclock ckd clk_e clk_eb clk_o clk_ob vdd 0 clock_buffer",
        "",
        "* slicer and dfe_select clock loads",
    ]
    for name in ("clk_e", "clk_eb", "clk_o", "clk_ob"):
        lines.append(f"Cload_{name} {name} 0 {{{CLOCK_LOAD}*cscale}}")
    lines.append("")
    lines += spice.transient(plan.stop(latency), [f"v({net})" for net in saves], output)
    return "\n".join(lines) + "\n"


# measurement

def wck_launches(t, wck_t, wck_c):
    difference = np.asarray(wck_t, dtype=float) - np.asarray(wck_c, dtype=float)
    return crossings(t, difference, 0.0, "rise"), crossings(t, difference, 0.0, "fall")


def chained_latency(t, traces, launch, vdd):
    """Follow one edge net by net; each net must answer within half a period.

    Returns the delay to each net and whether the last net went up.
    """
    time = launch
    rising = None
    delays = []
    for name, v in traces:
        rises = crossings(t, v, vdd / 2, "rise")
        falls = crossings(t, v, vdd / 2, "fall")
        rises = rises[rises > time]
        falls = falls[falls > time]
        candidates = [(edges[0], up) for edges, up in ((rises, True), (falls, False)) if edges.size]
        if not candidates:
            raise MeasurementError(f"no edge on {name} after {time * 1e12:.1f} ps")
        following, rising = min(candidates)
        if following - time > PERIOD / 2:
            raise MeasurementError(f"{name} answered {(following - time) * 1e12:.1f} ps late")
        time = following
        delays.append(time - launch)
    return delays, rising


def matched_arrivals(launches, edges, expected):
    """The output edge nearest each launch plus its expected latency, within a quarter period."""
    launches = np.asarray(launches, dtype=float)
    edges = np.asarray(edges, dtype=float)
    result = np.full(launches.shape, np.nan)
    if edges.size == 0:
        return result
    for i, launch in enumerate(launches):
        target = launch + expected
        nearest = edges[np.argmin(np.abs(edges - target))]
        if abs(nearest - target) < PERIOD / 4:
            result[i] = nearest - launch
    return result


def window_delays(launches, delays, start, end, change, slack, settle_tolerance=SETTLE_TOLERANCE):
    """Delay of the last edge launched in [start, end) that arrived before end + slack.

    Also returns the cycles from the code change to the first launch that matched the final delay.
    """
    launches = np.asarray(launches, dtype=float)
    delays = np.asarray(delays, dtype=float)
    inside = (launches >= start) & (launches < end) & np.isfinite(delays)
    inside &= launches + np.where(np.isfinite(delays), delays, 0.0) <= end + slack
    if not inside.any():
        raise MeasurementError(f"no settled edge in the window at {start * 1e12:.1f} ps")
    chosen = np.flatnonzero(inside)
    final = delays[chosen[-1]]
    first = chosen[-1]
    for i in chosen[::-1]:
        if abs(delays[i] - final) > settle_tolerance:
            break
        first = i
    return final, math.ceil((launches[first] - change) / PERIOD - 1e-9)


def figures(rise, fall):
    """Step, range, smallest step and added duty-cycle distortion, worse edge, in seconds."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.shape != (CODES,) or fall.shape != (CODES,):
        raise MeasurementError(f"need {CODES} codes on each edge, got {rise.shape} and {fall.shape}")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasurementError("a code has no arrival")
    steps = np.concatenate([np.diff(rise), np.diff(fall)])
    duty = (rise - fall) - (rise[0] - fall[0])
    return {
        "step": float(steps.max()),
        "range": float(min(rise[-1] - rise[0], fall[-1] - fall[0])),
        "min_step": float(steps.min()),
        "dcd": float(np.abs(duty).max()),
    }


def load_trace(path, names):
    try:
        table = read_wrdata(path)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"unreadable waveform {path}: {error}") from None
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return table


# runs

def probe_latency(corner, folder):
    """Latency at codes 0 and 127, followed net by net so that no period can slip."""
    plan = Plan(codes=[0, CODES - 1], cycles=[3, 4])
    output = "probe.txt"
    saves = ["wckt_rx", "wckc_rx"] + list(PROBE_NETS)
    spice.run(deck(corner, plan, 600e-12, output, saves), folder, "wck_probe", outputs=[output])
    table = load_trace(Path(folder) / output, ["time"] + [f"v({net})" for net in saves])
    t = table["time"]
    rises, _ = wck_launches(t, table["v(wckt_rx)"], table["v(wckc_rx)"])
    traces = [(net, table[f"v({net})"]) for net in PROBE_NETS]
    last_loaded = PROBE_NETS.index(LAST_LOADED_NET)
    vdd = corner["vdd"]
    latencies = []
    tails = []
    firsts = plan.first_cycles()
    for first, count in zip(firsts, plan.cycles):
        launch = START + (first + count - 2) * PERIOD
        nearest = rises[np.argmin(np.abs(rises - launch))]
        delays, rising = chained_latency(t, traces, nearest, vdd)
        if not rising:
            raise MeasurementError("clk_e answers a rising WCK with a falling edge")
        latencies.append(delays[-1])
        tails.append(delays[-1] - delays[last_loaded])
    return Latency(low=latencies[0], high=latencies[1], tail=min(tails))


def sweep_plan(codes, latency):
    """Each code holds until the later of its two edges has left the line, plus a margin.

    Codes at multiples of SETTLE_PERIOD, which include the carries that switch the most load,
    hold a cycle longer so that settle_cycles sees more than one clean edge there.
    """
    cycles = []
    for code in codes:
        span = CODE_LEAD + PERIOD / 2 + latency.at(code) + LATENCY_MARGIN - latency.exit_slack()
        count = math.ceil(2 * span / PERIOD) / 2
        if code % SETTLE_PERIOD == 0:
            count += SETTLE_CYCLES
        cycles.append(count)
    return Plan(codes=list(codes), cycles=cycles)


def analyse(table, plan, latency, vdd):
    t = table["time"]
    rises, falls = wck_launches(t, table["v(wckt_rx)"], table["v(wckc_rx)"])
    clk_e_rises = crossings(t, table["v(clk_e)"], vdd / 2, "rise")
    clk_e_falls = crossings(t, table["v(clk_e)"], vdd / 2, "fall")
    clk_o_rises = crossings(t, table["v(clk_o)"], vdd / 2, "rise")
    changes = plan.change_times()
    ends = changes[1:] + [math.inf]
    slack = latency.exit_slack()
    result = {name: {} for name in ("clk_e_rise", "clk_e_fall", "clk_o_rise")}
    settle = 0
    for index, (code, change, end) in enumerate(zip(plan.codes, changes, ends)):
        expected = latency.at(code)
        for name, launches, edges, offset in (
            ("clk_e_rise", rises, clk_e_rises, 0.0),
            ("clk_e_fall", falls, clk_e_falls, 0.0),
            ("clk_o_rise", falls, clk_o_rises, PERIOD / 2),
        ):
            delays = matched_arrivals(launches, edges, expected)
            value, cycles = window_delays(launches, delays, change, end, change, slack)
            result[name][code] = value + offset
            # the first code has been in place since the operating point
            if index > 0:
                settle = max(settle, cycles)
    return result, settle


def sweep_codes(codes=None):
    """The codes to measure in rising order; all of them unless a subset is given."""
    if codes is None:
        return list(range(CODES))
    codes = [int(code) for code in codes]
    chosen = sorted(set(codes))
    if len(chosen) != len(codes):
        raise ValueError("a delay code is repeated")
    if not chosen or chosen[0] < 0 or chosen[-1] >= CODES:
        raise ValueError(f"delay codes must lie in 0 to {CODES - 1}")
    return chosen


def sweep_parts(codes, halves):
    """Consecutive runs of codes, one a deck; each run after the first repeats the code before it.

    The repeated code is measured again but its value comes from the earlier deck. It makes the
    later deck start with a real code change, so no transition between neighbouring codes,
    such as the 63 to 64 carry, goes untried.
    """
    size = math.ceil(len(codes) / halves)
    return [codes[max(0, i - 1):i + size] for i in range(0, len(codes), size)]


def merge_results(results):
    """One arrival a code and edge; a code that two decks measured keeps the earlier deck's value."""
    merged = {name: {} for name in ("clk_e_rise", "clk_e_fall", "clk_o_rise")}
    for result in results:
        for name in merged:
            for code, value in result[name].items():
                merged[name].setdefault(code, value)
    return merged


def sweep(corner, folder, halves=2, codes=None):
    """Arrivals of the delay codes at the corner that `corner` describes (see spice.corner_environment).

    codes, a subset such as every 8th code and 127, lets a caller measure a few codes and
    interpolate; by default every code is measured.
    """
    folder = Path(folder)
    codes = sweep_codes(codes)
    latency = probe_latency(corner, folder)
    jobs = []
    plans = []
    for index, part in enumerate(sweep_parts(codes, halves)):
        plan = sweep_plan(part, latency)
        output = f"sweep{index}.txt"
        saves = ["wckt_rx", "wckc_rx", "clk_e", "clk_o"]
        jobs.append((deck(corner, plan, latency.high + 50e-12, output, saves), folder, f"wck_sweep{index}", [output]))
        plans.append((plan, output))
    spice.run_parallel(jobs)
    results = []
    settle = 0
    for plan, output in plans:
        table = load_trace(folder / output, ["time", "v(wckt_rx)", "v(wckc_rx)", "v(clk_e)", "v(clk_o)"])
        result, cycles = analyse(table, plan, latency, corner["vdd"])
        results.append(result)
        settle = max(settle, cycles)
    merged = merge_results(results)
    values = {name: np.array([merged[name].get(code, np.nan) for code in codes]) for name in merged}
    return Arrivals(np.array(codes), values["clk_e_rise"], values["clk_e_fall"], values["clk_o_rise"], settle)


def write_arrivals(arrivals, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "clk_e_rise_ps", "clk_e_fall_ps", "clk_o_rise_ps"])
        for row in zip(arrivals.codes, arrivals.clk_e_rise, arrivals.clk_e_fall, arrivals.clk_o_rise):
            writer.writerow([int(row[0])] + [f"{value * 1e12:.4f}" for value in row[1:]])


def main():
    corner = spice.corner_environment()
    folder = Path(corner["dir"])
    try:
        arrivals = sweep(corner, folder)
        write_arrivals(arrivals, folder / "wck_arrivals.csv")
        result = figures(arrivals.clk_e_rise, arrivals.clk_e_fall)
    except (spice.SimulationError, MeasurementError) as error:
        print(f"wck bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# ngspice CPU time {sum(spice.CPU_SECONDS.values()):.0f} s")
    for name in ("step", "range", "min_step", "dcd"):
        print(f"{name}_ps = {result[name] * 1e12:.4f}")
    print(f"settle_cycles = {arrivals.settle_cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
