"""Block characterisation for the MER model: DAC maps, slicer offsets and sampling instants."""

import re

import numpy as np

from dilinkscan import measure, spice
from dilinkscan.lanedeck import BENCH_CELLS, EDGE, UI, clock_source, code_nodes, mismatch_parameters

SLICER_NODES = ("ep", "em", "op", "om")
CLOCK_OF = {"ep": "clk_e", "em": "clk_e", "op": "clk_o", "om": "clk_o"}
PERIOD = 2 * UI


def dac_map_deck(corner):
    lines = [
        f"threshold DAC map at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "Vdd vdd 0 {vdd}",
        "Vddq vddq 0 {vddq}",
    ]
    lines += [f"Vc{bit} c{bit} 0 0" for bit in range(6)]
    lines += [
        "Xdac c0 c1 c2 c3 c4 c5 ref vddq vdd 0 threshold_dac",
        ".control",
        "set num_threads=1",
        "* Straight to gmin stepping: plain Newton can settle on a false point with these models",
        "option noopiter",
        "let code = 0",
        "while code < 64",
        "  let bit = 0",
        "  let rest = code",
        "  while bit < 6",
        "    let level = 0",
        "    if rest % 2 = 1",
        f"      let level = {corner['vdd']}",
        "    end",
        "    alter vc$&bit dc = $&level",
        "    let rest = floor(rest / 2)",
        "    let bit = bit + 1",
        "  end",
        "  op",
        "  let supply = abs(i(vdd)) + abs(i(vddq))",
        '  echo "dac_map $&code $&v(ref) $&supply"',
        "  destroy all",
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SUPPLY_LIMIT = 100e-6


def parse_dac_map(log_text):
    """The 64 references, volts; every code must be there once and the map must rise."""
    found = {}
    for match in re.finditer(r"^dac_map (\d+) (\S+) (\S+)\s*$", log_text, re.MULTILINE):
        code = int(match.group(1))
        if code in found:
            raise ValueError(f"DAC code {code} printed twice")
        if float(match.group(3)) > SUPPLY_LIMIT:
            raise ValueError(f"DAC code {code}: supply current {float(match.group(3)):.3g} A, a false operating point")
        found[code] = float(match.group(2))
    if sorted(found) != list(range(64)):
        raise ValueError(f"DAC map has {len(found)} of 64 codes")
    values = np.array([found[code] for code in range(64)])
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError("DAC map is not finite and monotonic")
    return values


# Slicer characterisation: a slow ramp finds each slicer's trip point, then
# input steps swept across the clock edge find each one's sampling instant.

RAMP_CYCLES = 100
RAMP_SPAN = 0.150
STEP_SPAN = 0.100
STEP_OFFSETS = np.arange(-30e-12, 50e-12 + 1e-15, 2e-12)
SETTLE_CYCLES = 4
# high long enough to cover the slowest corner's clock latency from the earliest step
STEP_HOLD = 70e-12


def slicer_schedule():
    """Times of the bench clock's rising edges for each part of the run."""
    start = SETTLE_CYCLES * PERIOD
    ramp = start + PERIOD * np.arange(RAMP_CYCLES)
    steps_even = ramp[-1] + PERIOD * (2 + np.arange(len(STEP_OFFSETS)))
    steps_odd = steps_even[-1] + PERIOD * (2 + np.arange(len(STEP_OFFSETS)))
    stop = steps_odd[-1] + 2 * PERIOD
    return ramp, steps_even, steps_odd, stop


def input_points(centre, clock_delay=0.0):
    """The bench input: a slow ramp, then steps swept across each phase's clock edge."""
    ramp, steps_even, steps_odd, _ = slicer_schedule()
    low, high = centre - STEP_SPAN, centre + STEP_SPAN
    points = [(0.0, centre - RAMP_SPAN / 2), (ramp[0], centre - RAMP_SPAN / 2),
              (ramp[-1] + PERIOD, centre + RAMP_SPAN / 2), (ramp[-1] + PERIOD + UI, low)]
    for edges, phase_shift in ((steps_even, 0.0), (steps_odd, UI)):
        for edge, offset in zip(edges, STEP_OFFSETS):
            at = edge + phase_shift + clock_delay + offset
            points += [(at, low), (at + EDGE, high), (at + EDGE + STEP_HOLD, high), (at + 2 * EDGE + STEP_HOLD, low)]
    return points


def slicer_deck(corner, mismatch, code, output, clock_delay=0.0):
    """Four slicers with the lane's mismatch, fed by one bench input, real clock and DACs."""
    stop = slicer_schedule()[3]
    points = input_points(0.7 * corner["vddq"], clock_delay)
    pwl = "\n".join(f"+ {time * 1e12:.3f}p {value:.6f}" for time, value in points)

    lines = [
        f"slicer characterisation at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        BENCH_CELLS,
        "Vdd vdd 0 {vdd}",
        "Vddq vddq 0 {vddq}",
        "Vdd_bench vdd_bench 0 {vdd}",
        "* delay line output stand-in",
        *clock_source("ckd", PERIOD, SETTLE_CYCLES * PERIOD, resistance=200),
        "Xclock ckd clk_e clk_eb clk_o clk_ob vdd 0 clock_buffer",
        f"Vin in_src 0 PWL(\n{pwl})",
        "* source impedance of the line and its termination in parallel",
        "Rin in_src inp 27",
        "Xpad inp 0 pad",
    ]
    for name in SLICER_NODES:
        lines.append(f"Xdac_{name} {code_nodes(code, 6)} ref_{name} vddq vdd 0 threshold_dac")
        parameters = mismatch_parameters(mismatch.get(name, {}))
        lines.append(f"Xslicer_{name} inp ref_{name} {CLOCK_OF[name]} {name}_p {name}_n vdd 0 slicer {parameters}")
    saves = ["v(inp)", "v(clk_e)", "v(clk_o)"]
    for name in SLICER_NODES:
        saves += [f"v(ref_{name})", f"v({name}_p)", f"v({name}_n)"]
    lines += [
        "Xdfe ep_p ep_n em_p em_n op_p op_n om_p om_n clk_e clk_eb clk_o clk_ob 0 0 d_even d_odd vdd 0 dfe_select",
        "Xload_even d_even vdd_bench 0 bench_load",
        "Xload_odd d_odd vdd_bench 0 bench_load",
    ]
    lines += spice.transient(stop, saves, output)
    return "\n".join(lines) + "\n"


def slicer_decisions(t, wave, name, clock_edges, vdd, delay=40e-12):
    """Each slicer's decision, read from its own outputs while it evaluates."""
    times = clock_edges + delay
    difference = wave[f"v({name}_p)"] - wave[f"v({name}_n)"]
    return measure.logic_levels(t, difference, times, 0.0, 2 * vdd)


def trip_point(values, decisions):
    """Input where the decisions on a rising ramp change from 0 to 1, by interpolation."""
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if len(changes) != 1 or decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError(f"ramp decisions change {len(changes)} times, not once from 0 to 1")
    index = changes[0]
    return 0.5 * (values[index] + values[index + 1])


def analyse_slicers(wave, corner, clock_delay=0.0):
    """Offset (V, input-referred, trips when inp - ref exceeds it) and sampling delay (s) of each slicer."""
    ramp, steps_even, steps_odd, _ = slicer_schedule()
    t = wave["time"]
    vdd = corner["vdd"]
    results = {}
    for name in SLICER_NODES:
        clock = wave[f"v({CLOCK_OF[name]})"]
        edges = measure.crossings(t, clock, vdd / 2, "rise")
        if CLOCK_OF[name] == "clk_e":
            ramp_edges = _nearest(edges, ramp)
            step_edges = _nearest(edges, steps_even)
            threshold_crossing = steps_even + clock_delay
        else:
            ramp_edges = _nearest(edges, ramp + UI)
            step_edges = _nearest(edges, steps_odd + UI)
            threshold_crossing = steps_odd + UI + clock_delay
        decisions = slicer_decisions(t, wave, name, ramp_edges, vdd)
        inputs = measure.sample(t, wave["v(inp)"], ramp_edges)
        reference = float(np.mean(measure.sample(t, wave[f"v(ref_{name})"], ramp_edges)))
        offset = trip_point(inputs, decisions) - reference

        decisions = slicer_decisions(t, wave, name, step_edges, vdd)
        changes = np.flatnonzero(np.diff(decisions) != 0)
        if len(changes) != 1 or decisions[0] != 1 or decisions[-1] != 0:
            raise ValueError(f"{name}: step decisions change {len(changes)} times, not once from 1 to 0")

        # where the input crossed this slicer's trip point in the last cycle it caught and the first it missed
        trip = reference + offset
        crossings = []
        for cycle in (changes[0], changes[0] + 1):
            launch = threshold_crossing[cycle] + STEP_OFFSETS[cycle]
            found = measure.crossings(t, wave["v(inp)"], trip, "rise")
            found = found[(found > launch - 5e-12) & (found < launch + 40e-12)]
            if len(found) == 0:
                raise ValueError(f"{name}: input never crossed the trip point in step cycle {cycle}")
            crossings.append(found[0] - step_edges[cycle])
        results[name] = {"offset": offset, "reference": reference, "sampling_delay": float(np.mean(crossings))}
    return results


def _nearest(edges, nominal):
    """Measured clock edges that follow each nominal edge within half a period."""
    chosen = []
    for time in nominal:
        after = edges[(edges > time - UI / 2) & (edges < time + PERIOD - UI / 2)]
        if len(after) == 0:
            raise ValueError(f"no clock edge near {time * 1e12:.1f} ps")
        chosen.append(after[0])
    return np.array(chosen)
