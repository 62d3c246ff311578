"""The zq bench: ZQ calibration over comparator mismatch seeds, and the driver and termination at its codes."""

import math
import re
import sys
import threading
from pathlib import Path

import numpy as np

from dilinkscan import lanedeck, spice, ternary, training
from dilinkscan.lanedeck import code_nodes

# the off-die precision resistor on the zq pin, a bench part with no spread
PRECISION_OHM = 240

CODE_PORTS = {
    "pull_up": [f"rpu{bit}" for bit in range(8)] + ["rpu_half"],
    "termination": [f"rtt{bit}" for bit in range(8)],
    "pull_down": [f"rpd{bit}" for bit in range(8)] + ["rpd_half"],
    "slew": [f"rsl{bit}" for bit in range(5)],
}
COPY_PORTS = [f"zpu{bit}" for bit in range(8)]
CELL_PORTS = (["zq"] + CODE_PORTS["pull_up"] + CODE_PORTS["termination"] + CODE_PORTS["pull_down"]
              + CODE_PORTS["slew"] + COPY_PORTS + ["sel0", "sel1", "swap"])

REFERENCE_NETS = {"pull_up": "ref_pu", "termination": "ref_tt", "pull_down": "ref_pd", "slew": "ref_slew"}
SELECT = {replica: index for index, replica in enumerate(training.ZQ_REPLICAS)}
DRIVER_UNITS = training.DRIVER_UNITS


class MeasurementError(RuntimeError):
    pass


# codes

def port_levels(replica, code, zpu_units=None):
    """0/1 for every code port of the cell with one replica at a search code and the others off."""
    levels = {port: 0 for port in CODE_PORTS["pull_up"] + CODE_PORTS["termination"] + CODE_PORTS["pull_down"]
              + CODE_PORTS["slew"] + COPY_PORTS}
    segments, half = training.replica_code(replica, code)
    ports = CODE_PORTS[replica]
    for bit in range(len(ports) - (1 if replica in ("pull_up", "pull_down") else 0)):
        levels[ports[bit]] = (segments >> bit) & 1
    if replica in ("pull_up", "pull_down"):
        levels[ports[-1]] = half
    if replica == "pull_down" and zpu_units is not None:
        copy = training.driver_code(zpu_units)
        for bit, port in enumerate(COPY_PORTS):
            levels[port] = (copy >> bit) & 1
    levels["sel0"] = SELECT[replica] & 1
    levels["sel1"] = SELECT[replica] >> 1
    return levels


def request_levels(request):
    """port_levels() of a comparison (replica, code, zpu_units, swap), with swap set."""
    replica, code, zpu_units, swap = request
    levels = port_levels(replica, code, zpu_units)
    levels["swap"] = swap
    return levels


def _bit_expression(node, port, bit, kind):
    """B-source level of one code port from a swept index on node, so that one DC sweep walks the codes.

    kind is "binary", "units" (the driver's segments) or "half_units" (a replica's search code).
    """
    count = f"v({node})"
    if kind == "half_units":
        units = f"floor(v({node})/2+0.25)"
        if port.endswith("_half"):
            return f"{{vdd}}*(({count})-2*{units} > 0.5)"
        count = units
    if kind != "binary" and bit >= 3:
        return f"{{vdd}}*(floor(({count})/8+0.01) > {bit - 3}.5)"
    shifted = f"floor(({count})/{1 << bit}+0.01)"
    return f"{{vdd}}*(({shifted})-2*floor(({shifted})/2+0.01) > 0.5)"


def _indexed_sources(index_node, ports, kind):
    lines = [f"V{index_node} {index_node} 0 0"]
    for bit, port in enumerate(ports):
        lines.append(f"B{port} {port} 0 V={_bit_expression(index_node, port, bit, kind)}")
    return lines


# deck head

def cell_includes(corner):
    """The corner's header and netlist, and zq_calibration when the netlist does not hold it."""
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    netlist = Path(corner["netlist"])
    if not netlist.is_file():
        raise spice.SimulationError(f"missing netlist {netlist}")
    if not re.search(r"(?im)^\s*\.subckt\s+zq_calibration\b", netlist.read_text()):
        lines.append(f".include {spice.circuit('zq_calibration')}")
    return lines


# plant tables

SWEEP_STEP = 0.005


def _static_sources(levels):
    return [f"V{port} {port} 0 {'{vdd}' if level else 0}" for port, level in levels.items()]


def legs_deck(corner):
    """zq forced over its range with legs switched on, for the currents of every leg of the zq-side replicas.

    Each leg's current is taken through its own resistor, so that one sweep gives all the legs
    of the pull-up and termination replicas. The slew legs have no resistor and get a sweep each.
    """
    levels = {port: 0 for port in CELL_PORTS[1:]}
    lines = [f"zq replica legs at {corner['corner']}"] + cell_includes(corner) + [
        "",
        "Vdd vdd 0 {vdd}",
        "Vddq vddq 0 {vddq}",
        "Vzq zq 0 0",
        "Voutp cmp_outp 0 0",
        "Voutn cmp_outn 0 0",
    ]
    lines += _static_sources(levels)
    lines += [
        "Xcal " + " ".join(CELL_PORTS) + " cmp_inp cmp_ref cmp_outp cmp_outn zq_cmp vddq vdd 0 zq_calibration",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "op",
    ]
    lines += [f"print v(xcal.{net})" for net in REFERENCE_NETS.values()]
    lines += [
        "let high = v(vdd)",
        "let top = v(vddq)",
        "set high_text = \"$&high\"",
        "set top_text = \"$&top\"",
        f"dc vzq 0 $top_text {SWEEP_STEP}",
        "wrdata off.txt i(vzq)",
    ]
    resistor_legs = CODE_PORTS["pull_up"] + CODE_PORTS["termination"]
    lines += [f"alter v{port} dc=$high_text" for port in resistor_legs]
    currents = " ".join(f"@r.xcal.{port}[i]" for port in resistor_legs)
    lines += [f"save {currents}", f"dc vzq 0 $top_text {SWEEP_STEP}", f"wrdata resistor_legs.txt {currents}"]
    lines += [f"alter v{port} dc=0" for port in resistor_legs]
    lines += ["save i(vzq)"]
    for port in CODE_PORTS["slew"]:
        lines += [f"alter v{port} dc=$high_text", f"dc vzq 0 $top_text {SWEEP_STEP}", f"wrdata {port}.txt i(vzq)",
                  f"alter v{port} dc=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pull_down_deck(corner, copies=(0, DRIVER_UNITS)):
    """Every pull-down search code against every pull-up copy code, one nested DC sweep.

    The pull-down node can't be forced from outside, so the codes are walked instead; the
    pull-down gates follow the code ports directly, which keeps each point a short solve.
    """
    lines = [f"zq pull-down table at {corner['corner']}"] + cell_includes(corner) + [
        "",
        "Vdd vdd 0 {vdd}",
        "Vddq vddq 0 {vddq}",
        f"Rzq zq 0 {PRECISION_OHM}",
        "Voutp cmp_outp 0 0",
        "Voutn cmp_outn 0 0",
    ]
    lines += _indexed_sources("index_pd", CODE_PORTS["pull_down"], "half_units")
    lines += _indexed_sources("index_zpu", COPY_PORTS, "units")
    others = {port: 0 for port in CELL_PORTS[1:] if port not in CODE_PORTS["pull_down"] + COPY_PORTS}
    others["sel1"] = 1
    lines += _static_sources(others)
    lines += [
        "Xcal " + " ".join(CELL_PORTS) + " cmp_inp cmp_ref cmp_outp cmp_outn zq_cmp vddq vdd 0 zq_calibration",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"dc vindex_pd 0 95 1 vindex_zpu {copies[0]} {copies[1]} 1",
        "wrdata pull_down.txt v(xcal.ref_pd) v(xcal.pd_node)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path, columns, rows=None):
    """The columns after the sweep scale of a wrdata file, as (scale, table); a short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    if len(lines[0]) != columns + 1:
        raise MeasurementError(f"{path}: {len(lines[0])} columns, {columns + 1} expected")
    if rows is not None and len(lines) - 1 != rows:
        raise MeasurementError(f"{path}: {len(lines) - 1} points, {rows} expected")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a field is not a number") from None
    if table.shape != (len(lines) - 1, columns + 1) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: garbled or non-finite rows")
    return table[:, 0], table[:, 1:]


def balance(voltage, current, load=PRECISION_OHM):
    """Where a replica's current into zq, sampled over zq's voltage, meets the precision resistor."""
    excess = np.asarray(current) - np.asarray(voltage) / load
    below = np.flatnonzero(excess <= 0)
    if excess[-1] > 0 or below.size == 0:
        raise MeasurementError("the replica current never meets the precision resistor's")
    first = below[0]
    if first == 0:
        return float(voltage[0])
    weight = excess[first - 1] / (excess[first - 1] - excess[first])
    return float(voltage[first - 1] + weight * (voltage[first] - voltage[first - 1]))


def zq_side_tables(folder, references):
    """zq's voltage for every code of the zq-side replicas, from the leg currents, less the reference."""
    folder = Path(folder)
    voltage, off = read_columns(folder / "off.txt", 1)
    scale, legs = read_columns(folder / "resistor_legs.txt", 17, len(voltage))
    leg = dict(zip(CODE_PORTS["pull_up"] + CODE_PORTS["termination"], legs.T))
    for port in CODE_PORTS["slew"]:
        _, current = read_columns(folder / f"{port}.txt", 1, len(voltage))
        leg[port] = current[:, 0] - off[:, 0]
    if not np.allclose(scale, voltage):
        raise MeasurementError("the leg sweeps do not share one voltage scale")

    tables = {}
    for replica in ("pull_up", "termination", "slew"):
        margins = []
        for code in range(training.ZQ_TOP[replica] + 1):
            levels = port_levels(replica, code)
            current = off[:, 0] + sum(leg[port] for port in CODE_PORTS[replica] if levels[port])
            margins.append(balance(voltage, current) - references[replica])
        tables[replica] = margins
    return tables


def parse_references(text):
    found = {}
    for replica, net in REFERENCE_NETS.items():
        match = re.search(rf"(?im)^v\(xcal\.{net}\)\s*=\s*(\S+)", text)
        if not match:
            raise MeasurementError(f"no operating point of {net} in the log")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise MeasurementError(f"{net} is not finite")
        found[replica] = value
    return found


def pull_down_table(folder, copies=(0, DRIVER_UNITS)):
    """Rows of 96 margins for pull-up copy codes copies[0] to copies[1]; the rows outside are None."""
    rows = copies[1] - copies[0] + 1
    _, columns = read_columns(Path(folder) / "pull_down.txt", 2, 96 * rows)
    margins = (columns[:, 0] - columns[:, 1]).reshape(rows, 96).tolist()
    return [margins[units - copies[0]] if copies[0] <= units <= copies[1] else None
            for units in range(DRIVER_UNITS + 1)]


def replica_tables(corner, folder, copies=(0, DRIVER_UNITS)):
    """The plant's ZQ margins in volts from DC operating points of the nominal cell.

    copies narrows the pull-down rows to a range of pull-up copy codes; the others are None.
    """
    folder = Path(folder)
    slew = [f"{port}.txt" for port in CODE_PORTS["slew"]]
    logs = spice.run_parallel([
        (legs_deck(corner), folder / "legs", "legs", ["off.txt", "resistor_legs.txt"] + slew),
        (pull_down_deck(corner, copies), folder / "pull_down", "pull_down", ["pull_down.txt"]),
    ])
    references = parse_references(Path(logs[0]).read_text())
    tables = zq_side_tables(folder / "legs", references)
    tables["pull_down"] = pull_down_table(folder / "pull_down", copies)
    tables["reference_v"] = references
    return tables


# comparator mismatch

SEEDS = (11, 12, 13, 14, 15, 16, 17, 18)
MISMATCH_SIGMA = 0.012


def mismatch_parameters():
    """The delvtrand parameter of every comparator device, slicer and latch, from circuits/zq.sp."""
    text = spice.circuit("zq").read_text()
    header = text[text.index(".subckt zq "):]
    header = header[:header.index("\nX")]
    names = re.findall(r"(dvt_\w+)=0", header)
    if "dvt_input" not in names or "dvt_set_n" not in names:
        raise spice.SimulationError("zq has no delvtrand parameter for its comparator or latch")
    return names


def seed_mismatch(seed):
    generator = np.random.default_rng(seed)
    return {name: float(generator.normal(0.0, MISMATCH_SIGMA)) for name in mismatch_parameters()}


# one comparison a seed from an operating point

CLOCK_RISE = 20e-12
CLOCK_EDGE = 20e-12
CLOCK_HIGH = 0.2e-9
READ_AFTER_FALL = 50e-12
CLOCK_OHM = 200
# The bench holds clk high for 0.2 ns, where the logic holds it at least 8 ns, because the
# slicer resolves and sets the latch well within that; one that has not is rerun with 8 ns.
LOGIC_HIGH = 8e-9
# Ways to simulate a comparison deck, tried in this order for each deck: the options, the largest
# step and whether Newton starts from start_voltages(). ngspice falls back to gmin stepping
# within the same run where Newton fails. From ngspice's all-zero start Newton fails on these
# cells, because the kit's BSIM-CMG has no voltage limiting: the first Newton step throws the
# slicer's cross-coupled pair and the static inverters so far out that the model returns NaN.
# The same NaN stops a 5 ps step at the clock edge at tt, and about one deck in a hundred at ff
# with 3 ps, which the 2 ps step then runs. A seed that sits right at its trip can read either
# way with the step: at tt one pull-down boundary moved by a half unit from 2 to 3 ps, and no
# code moved. One deck at ff once needed 10 Gohm on each node as well, as the driver's own
# bench does.
SOLVERS = (
    ("* Newton from the clock-low start", 3e-12, True),
    ("* Newton from the clock-low start, short steps", 2e-12, True),
    (".option itl1=2000 rshunt=1e10", 2e-12, False),
)
# no more ngspice sessions than this run at once
PARALLEL_DECKS = 2


# clock-low start

# reference taps as fractions of VDDQ, from the string in zq_calibration
REFERENCE_FRACTIONS = {"ref_pu": 0.4963, "ref_tt": 0.5716, "ref_slew": 0.5316, "ref_pd": 0.6198}
# Rough chord resistance of one replica unit at tt near its balance, resistor (scaled by rscale)
# and transistor apart. It only places Newton's start, so a corner's spread of 30 % is harmless.
UNIT_OHM = {"pull_up": (4000, 1850), "termination": (12900, 4400), "slew": (0, 3400), "pull_down": (6800, 3100)}


def port_weights(replica):
    """Units (or binary weights) of each code port of a replica."""
    ports = CODE_PORTS[replica]
    if replica in ("pull_up", "pull_down"):
        return dict(zip(ports, [1, 2, 4, 8, 8, 8, 8, 8, 0.5]))
    return {port: 1 << bit for bit, port in enumerate(ports)}


def start_voltages(name, levels, latched, corner):
    """Every node of one seed's cell, clk low, as a start for Newton.

    Digital nodes get their levels. The replica nodes come from a linear divider of unit
    resistances, and the comparator's nodes follow the sides that the mux and swap select.
    The latch is left to the .ic lines.
    """
    high, top, rscale = corner["vdd"], corner["vddq"], corner["rscale"]
    cell, calibration, slicer = f"x{name}.", f"x{name}.xcalibration.", f"x{name}.xcomparator."
    nodes = {f"{name}_clk": 0.0}
    nodes.update({f"{name}_{port}": high for port in CELL_PORTS[1:] if levels[port]})

    # static inverters
    inverters = [("pu_gate", "pull_up"), ("tt_gate", "termination"), ("sl_gate", "slew")]
    for prefix, replica in inverters:
        for bit, port in enumerate(CODE_PORTS[replica]):
            suffix = "_half" if port.endswith("_half") else str(bit)
            nodes[f"{calibration}{prefix}{suffix}"] = 0.0 if levels[port] else high
    for bit, port in enumerate(COPY_PORTS):
        nodes[f"{calibration}cp_gate{bit}"] = 0.0 if levels[port] else high
    for port in ("sel0", "sel1", "swap"):
        nodes[f"{calibration}{port}_b"] = 0.0 if levels[port] else high

    # replica dividers
    def conductances(replica, ports, weights):
        resistor, transistor = UNIT_OHM[replica]
        unit = resistor * rscale + transistor
        return {port: weights[port] / unit for port in ports if levels[port]}, transistor / unit

    zq_legs = {}
    for replica in ("pull_up", "termination", "slew"):
        legs, share = conductances(replica, CODE_PORTS[replica], port_weights(replica))
        zq_legs[replica] = (legs, share)
    up = sum(sum(legs.values()) for legs, _ in zq_legs.values())
    zq_node = top * up / (up + 1 / PRECISION_OHM)
    copy, copy_share = conductances("pull_up", COPY_PORTS, dict(zip(COPY_PORTS, [1, 2, 4, 8, 8, 8, 8, 8])))
    down, down_share = conductances("pull_down", CODE_PORTS["pull_down"], port_weights("pull_down"))
    copy_total, down_total = sum(copy.values()), sum(down.values()) + 1 / (1e6 * rscale)
    pd_node = top * copy_total / (copy_total + down_total)
    nodes[f"{name}_zq"] = zq_node
    nodes[f"{calibration}pd_node"] = pd_node
    for prefix, replica in (("pu_mid", "pull_up"), ("tt_mid", "termination")):
        legs, share = zq_legs[replica]
        for bit, port in enumerate(CODE_PORTS[replica]):
            suffix = "_half" if port.endswith("_half") else str(bit)
            nodes[f"{calibration}{prefix}{suffix}"] = top - (top - zq_node) * share if port in legs else zq_node
    for bit, port in enumerate(COPY_PORTS):
        nodes[f"{calibration}cp_mid{bit}"] = top - (top - pd_node) * copy_share if port in copy else pd_node
    for bit, port in enumerate(CODE_PORTS["pull_down"]):
        suffix = "_half" if port.endswith("_half") else str(bit)
        nodes[f"{calibration}pd_mid{suffix}"] = pd_node * down_share if port in down else pd_node
    references = {net: top * fraction for net, fraction in REFERENCE_FRACTIONS.items()}
    nodes.update({f"{calibration}{net}": value for net, value in references.items()})

    # mux, swap and preamplifier
    sel0, sel1 = levels["sel0"], levels["sel1"]
    mux = {
        "a_low": zq_node,
        "a_high": zq_node if sel0 else references["ref_pd"],
        "b_low": references["ref_tt"] if sel0 else references["ref_pu"],
        "b_high": references["ref_slew"] if sel0 else pd_node,
    }
    mux["side_a"] = mux["a_high"] if sel1 else mux["a_low"]
    mux["side_b"] = mux["b_high"] if sel1 else mux["b_low"]
    inp, ref = (mux["side_b"], mux["side_a"]) if levels["swap"] else (mux["side_a"], mux["side_b"])
    # The tail sits a weak-inversion Vgs below the higher input until the loads limit the
    # current, and the higher input takes most of it, which pulls down the opposite output.
    tail = min(max(max(inp, ref) - 0.29, 0.05), 0.22)
    mux.update({"pre_inp": inp, "pre_ref": ref, "pre_tail": tail})
    nodes.update({f"{calibration}{net}": value for net, value in mux.items()})
    share = 0.5 + 0.4 * math.tanh((inp - ref) / 0.1)
    drop = 2.67 * tail
    outputs = {"cmp_ref": high - drop * share, "cmp_inp": high - drop * (1 - share)}
    nodes.update({f"{cell}{net}": value for net, value in outputs.items()})

    # slicer in reset, steering and latch
    nodes[f"{slicer}tail"] = max(outputs.values()) - 0.015
    nodes.update({f"{slicer}{net}": high for net in ("sense_p", "sense_n", "drain_p", "drain_n")})
    nodes.update({f"{cell}cmp_outp": 0.0, f"{cell}cmp_outn": 0.0, f"{calibration}set": 0.0,
                  f"{calibration}reset": 0.0, f"{calibration}latch_set_stack": high,
                  f"{calibration}latch_reset_stack": high, f"{name}_cmp": high if latched else 0.0,
                  f"x{name}_load.out": 0.0 if latched else high})
    return nodes


def comparison_deck(corner, requests, output, high_phase=CLOCK_HIGH, solver=0):
    """One zq cell a seed, each with its own codes, its 240 ohm and its clock, over one clock pulse.

    requests maps a seed's index to (levels, mismatch, latched), where levels gives every code,
    select and swap port, and latched is the decision the latch holds from before. solver picks
    one of SOLVERS.
    """
    options, step, start = SOLVERS[solver]
    high = corner["vdd"]
    fall = CLOCK_RISE + CLOCK_EDGE + high_phase
    stop = fall + CLOCK_EDGE + READ_AFTER_FALL
    lines = [f"zq comparisons at {corner['corner']}"] + cell_includes(corner) + [
        f".include {spice.circuit('zq')}",
        "",
    ]
    lines += [options, ""]
    lines += ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", ""]
    saves = []
    initial = []
    nodesets = []
    for index, (levels, mismatch, latched) in sorted(requests.items()):
        name = f"s{index}"
        ports = [f"{name}_{port}" if levels[port] else "0" for port in CELL_PORTS[1:]]
        points = (f"0 0 {CLOCK_RISE * 1e12:.3f}p 0 {(CLOCK_RISE + CLOCK_EDGE) * 1e12:.3f}p {{vdd}} "
                  f"{fall * 1e12:.3f}p {{vdd}} {(fall + CLOCK_EDGE) * 1e12:.3f}p 0")
        lines += [
            f"* seed {index}",
            f"V{name}_code {name}_code 0 {{vdd}}",
            f"V{name}_clock {name}_clock_source 0 PWL({points})",
            f"R{name}_clock {name}_clock_source {name}_clk {CLOCK_OHM}",
            f"R{name}_zq {name}_zq 0 {PRECISION_OHM}",
            f"X{name}_pad {name}_zq 0 pad",
            f"X{name}_load {name}_cmp vdd 0 zq_flop_input",
        ]
        for port in CELL_PORTS[1:]:
            if levels[port]:
                lines.append(f"R{name}_{port} {name}_code {name}_{port} 1k")
        lines.append(f"X{name} {name}_zq " + " ".join(ports) + f" {name}_clk {name}_cmp vddq vdd 0 zq "
                     + mismatch_parameters_text(mismatch))
        saves += [f"v({name}_cmp)", f"v(x{name}.cmp_outp)", f"v(x{name}.cmp_outn)"]
        latch, latch_b = (high, 0) if latched else (0, high)
        initial.append(f"v(x{name}.xcalibration.latch)={latch} v(x{name}.xcalibration.latch_b)={latch_b}")
        if start:
            nodesets.append(" ".join(f"v({node})={value:.4f}"
                                     for node, value in start_voltages(name, levels, latched, corner).items()))
    lines += [FLOP_INPUT, ""]
    lines += [".ic " + text for text in initial]
    lines += [".nodeset " + text for text in nodesets]
    lines += [
        f".tran 1p {stop * 1e12:.3f}p 0 {step * 1e12:.3f}p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {' '.join(saves)}",
        "run",
        f"wrdata {output} {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FLOP_INPUT = """* the logic's first synchroniser flop, as a load on zq_cmp
.subckt zq_flop_input in vdd vss
Nload_p out in vdd vdd pmos_rvt l=20n nfin=1
Nload_n out in vss vss nmos_rvt l=20n nfin=1
Cwire in vss 1f
.ends zq_flop_input"""


def mismatch_parameters_text(mismatch):
    return " ".join(f"{name}={value:.6g}" for name, value in sorted(mismatch.items()))


def read_decisions(path, indices, vdd, fall):
    """zq_cmp of each seed at the start and after the clock's high phase, as 0 or 1, and whether its
    slicer resolved, as three dicts by seed index.

    A slicer has resolved when one of its outputs is high just before the clock falls.
    """
    from dilinkscan.waveform import read_wrdata

    columns = read_wrdata(path)
    time = columns["time"]
    if time[-1] < fall + CLOCK_EDGE:
        raise MeasurementError(f"{path}: ends at {time[-1] * 1e12:.0f} ps, before the clock has fallen")
    before = np.searchsorted(time, fall - 5e-12)
    started, decisions, resolved = {}, {}, {}
    for index in indices:
        keys = [f"v(s{index}_cmp)", f"v(xs{index}.cmp_outp)", f"v(xs{index}.cmp_outn)"]
        missing = [key for key in keys if key not in columns]
        if missing:
            raise MeasurementError(f"{path}: no {missing[0]}")
        for level in (float(columns[keys[0]][0]), float(columns[keys[0]][-1])):
            if 0.2 * vdd < level < 0.8 * vdd:
                raise MeasurementError(f"{path}: zq_cmp of seed {index} at {level:.3f} V, neither 0 nor 1")
        started[index] = int(columns[keys[0]][0] > 0.5 * vdd)
        decisions[index] = int(columns[keys[0]][-1] > 0.5 * vdd)
        resolved[index] = max(columns[keys[1]][before], columns[keys[2]][before]) > 0.8 * vdd
    return started, decisions, resolved


def session_deck(names):
    """One ngspice session that sources each named seed deck in turn, as ngspice -b would run it alone.

    Each deck brings its own .control block, and its circuit and plots are dropped before the next.
    """
    lines = [f"zq comparison session of {' '.join(names)}", ".control"]
    for name in names:
        lines += [f"source {name}.sp", "remcirc", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class Comparator:
    """Runs one comparison a seed, each in its own deck, and reruns an unresolved seed with the logic's
    whole high phase.

    A deck holds one seed because a deck's time steps and Newton iterations are those of its
    busiest cell: eight cells in one deck cost twice as much as eight decks. A round's decks run
    one after another in PARALLEL_DECKS ngspice sessions, each deck unchanged, so that a seed's
    waveform is the same as from a process of its own. A session with any error is run again as a
    deck a seed, each through SOLVERS.
    """

    def __init__(self, corner, folder, mismatches):
        self.corner = corner
        self.folder = Path(folder)
        self.mismatches = mismatches
        self.latched = {index: 0 for index in mismatches}
        self.rounds = 0
        self.decks = 0
        self.sessions = 0
        self.failed_sessions = 0
        self.fallbacks = 0
        self.reruns = 0
        self.count_lock = threading.Lock()

    def run(self, requests, latched=None):
        """requests: {seed index: (replica, code, zpu_units, swap)}; latched: the latch's state before,
        by default the last decision. Returns {seed index: zq_cmp}."""
        return self.run_levels({index: request_levels(request) for index, request in requests.items()}, latched)

    def run_levels(self, requests, latched=None):
        """As run(), with each seed's request given as 0 or 1 on every code, select and swap pin of the cell."""
        for index, levels in requests.items():
            if set(levels) != set(CELL_PORTS[1:]) or any(level not in (0, 1) for level in levels.values()):
                raise MeasurementError(f"seed {index}: pin levels {levels} are not 0 or 1 on each of the cell's "
                                       f"code, select and swap pins")
        latched = {**self.latched, **(latched or {})}
        started, decisions, unresolved = self._round(requests, latched, CLOCK_HIGH)
        astray = [index for index in requests if started[index] != latched[index]]
        if astray:
            raise MeasurementError(f"the latch of seeds {astray} did not start where it was put")
        if unresolved:
            self.reruns += len(unresolved)
            _, slow, still = self._round({index: requests[index] for index in unresolved}, latched, LOGIC_HIGH)
            if still:
                raise MeasurementError(f"seeds {sorted(still)} unresolved after {LOGIC_HIGH * 1e9:.0f} ns")
            decisions.update(slow)
        self.latched.update(decisions)
        return decisions

    def _round(self, requests, latched, high_phase):
        """The round's seeds shared among PARALLEL_DECKS sessions."""
        from concurrent.futures import ThreadPoolExecutor

        self.rounds += 1
        folder = self.folder / f"round{self.rounds:03d}"
        indices = sorted(requests)
        groups = [indices[part::PARALLEL_DECKS] for part in range(PARALLEL_DECKS) if indices[part::PARALLEL_DECKS]]
        with ThreadPoolExecutor(max_workers=len(groups)) as pool:
            futures = [pool.submit(self._session, folder, number, {index: requests[index] for index in group},
                                   latched, high_phase)
                       for number, group in enumerate(groups)]
            found = [entry for future in futures for entry in future.result()]
        started = {index: first for index, first, _, _ in found}
        decisions = {index: decision for index, _, decision, _ in found}
        return started, decisions, [index for index, _, _, done in sorted(found) if not done]

    def _cells(self, index, levels, latched):
        return {index: (levels, self.mismatches[index], latched)}

    def _read(self, folder, index, high_phase):
        output = folder / f"s{index}.txt"
        fall = CLOCK_RISE + CLOCK_EDGE + high_phase
        started, decisions, resolved = read_decisions(output, [index], self.corner["vdd"], fall)
        output.unlink()
        return index, started[index], decisions[index], resolved[index]

    def _session(self, folder, number, requests, latched, high_phase):
        """Seeds' decks with the first of SOLVERS in one session; on any error, a deck a seed.
        Returns [(index, started, decision, resolved)]."""
        folder.mkdir(parents=True, exist_ok=True)
        names = [f"s{index}" for index in sorted(requests)]
        for index in sorted(requests):
            deck = comparison_deck(self.corner, self._cells(index, requests[index], latched[index]), f"s{index}.txt",
                                   high_phase, 0)
            (folder / f"s{index}.sp").write_text(deck)
        with self.count_lock:
            self.sessions += 1
            self.decks += len(names)
        try:
            spice.run(session_deck(names), folder, f"session{number}", [f"{name}.txt" for name in names])
        except spice.SimulationError:
            with self.count_lock:
                self.failed_sessions += 1
            return [self._deck(folder, index, requests[index], latched[index], high_phase)
                    for index in sorted(requests)]
        return [self._read(folder, index, high_phase) for index in sorted(requests)]

    def _deck(self, folder, index, request, latched, high_phase):
        """One seed's deck, with the first of SOLVERS that simulates it. Returns (index, started, decision, resolved)."""
        cells = self._cells(index, request, latched)
        name = f"s{index}"
        output = f"{name}.txt"
        for solver in range(len(SOLVERS)):
            with self.count_lock:
                self.decks += 1
            try:
                spice.run(comparison_deck(self.corner, cells, output, high_phase, solver), folder, name, [output])
                break
            except spice.SimulationError:
                if solver == len(SOLVERS) - 1:
                    raise
                with self.count_lock:
                    self.fallbacks += 1
        return self._read(folder, index, high_phase)


# the search, every seed in step

def lockstep_calibrate(comparator, indices):
    """training.zq_calibrate for every seed, each round applying each seed's own next code.

    Each seed's rule runs in its own thread and waits in compare() until the round's deck has run.
    Returns {index: ZqResult or training.Failed}.
    """
    import queue

    asked = {index: queue.Queue() for index in indices}
    answered = {index: queue.Queue() for index in indices}

    def search(index):
        def compare(replica, code, zpu_units, swap):
            asked[index].put(("compare", (replica, code, zpu_units, swap)))
            answer = answered[index].get()
            if isinstance(answer, Exception):
                raise answer
            return answer

        try:
            asked[index].put(("done", training.zq_calibrate(compare)))
        except training.Failed as failure:
            asked[index].put(("done", failure))
        except Exception as error:
            asked[index].put(("error", error))

    threads = [threading.Thread(target=search, args=(index,), daemon=True) for index in indices]
    for thread in threads:
        thread.start()
    results = {}
    active = set(indices)
    try:
        while active:
            requests = {}
            for index in sorted(active):
                kind, payload = asked[index].get()
                if kind == "compare":
                    requests[index] = payload
                elif kind == "done":
                    results[index] = payload
                    active.discard(index)
                else:
                    raise payload
            if requests:
                decisions = comparator.run(requests)
                for index, decision in decisions.items():
                    answered[index].put(bool(decision))
    except BaseException as error:
        for index in active:
            answered[index].put(MeasurementError("search stopped"))
        raise error
    for thread in threads:
        thread.join()
    return results


# the finding-25 check: forced 5 % strong and weak

FORCE = 0.05


def replica_resistance(tables, vddq, replica, zpu_units=None):
    """Each search code's replica resistance, in ohms on the zq side and relative to the pull-up copy's on
    the pull-down node, from the nominal tables."""
    reference = tables["reference_v"][replica]
    if replica == "pull_down":
        node = reference - np.asarray(tables["pull_down"][zpu_units])
        return node / (vddq - node)
    node = np.asarray(tables[replica]) + reference
    return PRECISION_OHM * (vddq / node - 1)


def forced_codes(resistance, boundary, force=FORCE):
    """The codes at least `force` stronger and weaker than the trip that lies between boundary - 1 and boundary.

    None where no code is that far from the trip.
    """
    resistance = np.asarray(resistance)
    strong = [code for code in range(boundary, len(resistance)) if resistance[code] <= (1 - force) * resistance[boundary]]
    weak = [code for code in range(boundary - 1, -1, -1)
            if resistance[code] >= (1 + force) * resistance[boundary - 1]]
    return (strong[0] if strong else None), (weak[0] if weak else None)


def forced_reads(comparator, tables, vddq, results):
    """Wrong reads of zq_cmp with each replica forced 5 % strong and 5 % weak of each seed's own trip.

    The latch starts from the wrong answer each time, so that a read is right only if the
    comparison flips it. A code that can't be forced that far counts as a wrong read.
    Returns the wrong reads as (seed index, replica, swap, expected) tuples.
    """
    wrong = []
    cases = []
    for index, result in results.items():
        for replica in training.ZQ_REPLICAS:
            zpu_units = result.zpu_units if replica == "pull_down" else None
            resistance = replica_resistance(tables, vddq, replica, zpu_units)
            for swap, boundary in enumerate(result.boundaries[replica]):
                strong, weak = forced_codes(resistance, boundary)
                for code, expected in ((strong, 1), (weak, 0)):
                    if code is None:
                        wrong.append((index, replica, swap, expected))
                        continue
                    cases.append((index, (replica, code, zpu_units, swap), expected))
    while cases:
        round_cases = {}
        rest = []
        for case in cases:
            if case[0] in round_cases:
                rest.append(case)
            else:
                round_cases[case[0]] = case
        decisions = comparator.run({index: request for index, (_, request, _) in round_cases.items()},
                                   {index: 1 - expected for index, (_, _, expected) in round_cases.items()})
        wrong += [(index, request[0], request[3], expected) for index, (_, request, expected) in round_cases.items()
                  if decisions[index] != expected]
        cases = rest
    return wrong


# the driver and termination at each seed's codes

def driver_instance(name, data, codes, pad):
    """An NRZ driver instance; codes is (zpd, zpu as 16-bit leg codes, slew setting on sr0 and sr1)."""
    zpd, zpu, setting = codes
    return lanedeck.driver_instance(lanedeck.Codes(zpd=zpd, zpu=zpu, slew=setting), lanedeck.nrz_streams(data),
                                    pad, name)


def deck_head(title, corner, parents, shunt="1e10"):
    # The driver's operating point needs more than 100 iterations at ss and 0 C, and 10 Gohm on
    # each node to converge at all there, as in its own bench
    return [f"{title} at {corner['corner']}", f".include {corner['header']}", f".include {corner['netlist']}"] + [
        f".include {spice.circuit(name)}" for name in parents] + [
        "", f".option itl1=2000 rshunt={shunt}", "", "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", ""]


def impedance_deck(corner, driver_codes, termination_codes):
    """Pad forced from 0.2 V to VDDQ for every distinct driver and termination code, each through its own sense source."""
    # At ff and 0 C each point of the sweeps took about 15 CPU-s with 10 Gohm a node, on the floating
    # nodes of the driver's disabled segments; 1 Gohm (0.7 nA at VDDQ, under 1e-5 of the pad current
    # 5 mV below VDDQ) brings the deck to 36 CPU-s there
    lines = deck_head("zq impedance sweeps", corner, ("driver", "termination"), shunt="1e9")
    lines += ["Vstatic_q static_q 0 0", "Vforce force 0 0.3"]
    for index, codes in enumerate(driver_codes):
        lines += [driver_instance(f"driver{index}", "static_q", codes, f"driver_pad{index}"),
                  f"Vsense_driver{index} force driver_pad{index} 0"]
    for index, code in enumerate(termination_codes):
        lines += [f"Xtermination{index} termination_pad{index} {code_nodes(code, 8)} vddq vdd 0 termination",
                  f"Vsense_termination{index} force termination_pad{index} 0"]
    drivers = " ".join(f"i(vsense_driver{index})" for index in range(len(driver_codes)))
    terminations = " ".join(f"i(vsense_termination{index})" for index in range(len(termination_codes)))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "op",
        "let high = v(vdd)",
        "let top = v(vddq)",
        "set high_text = \"$&high\"",
        "set top_text = \"$&top\"",
        f"dc vforce 0.2 $top_text {SWEEP_STEP}",
        f"wrdata pull_down.txt {drivers}",
        f"wrdata termination.txt {terminations}",
        "alter vstatic_q dc=$high_text",
        f"dc vforce 0.2 $top_text {SWEEP_STEP}",
        f"wrdata pull_up.txt {drivers}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pull_down_resistance(voltage, current):
    """Pad voltage over the current into the pad, which the sense source sees leaving the force node."""
    voltage, current = np.asarray(voltage), np.asarray(current)
    if np.any(current <= 0):
        raise MeasurementError("the pull-down does not sink current at every pad voltage")
    return voltage / current


def pull_up_resistance(voltage, current, vddq):
    """Chord resistance to VDDQ; the last point, where the chord is 0/0, is replaced by the incremental one."""
    voltage, current = np.asarray(voltage), -np.asarray(current)
    if len(voltage) < 3 or np.any(current[:-1] <= 0):
        raise MeasurementError("the leg does not source current at every pad voltage below VDDQ")
    chord = (vddq - voltage[:-1]) / current[:-1]
    end = (voltage[-1] - voltage[-2]) / (current[-2] - current[-1])
    return np.append(chord, end)


def impedances(folder, vddq, driver_count, termination_count):
    """{"pull_down", "pull_up": [ohms over the sweep for each driver code], "termination": [for each termination code]}."""
    folder = Path(folder)
    voltage, down = read_columns(folder / "pull_down.txt", driver_count)
    up_voltage, up = read_columns(folder / "pull_up.txt", driver_count, len(voltage))
    term_voltage, term = read_columns(folder / "termination.txt", termination_count, len(voltage))
    if voltage[0] > 0.2 + 1e-6 or voltage[-1] < vddq - SWEEP_STEP:
        raise MeasurementError(f"the sweep covers {voltage[0]:.3f} to {voltage[-1]:.3f} V, not 0.2 V to VDDQ")
    return {
        "pull_down": [pull_down_resistance(voltage, down[:, index]) for index in range(driver_count)],
        "pull_up": [pull_up_resistance(up_voltage, up[:, index], vddq) for index in range(driver_count)],
        "termination": [pull_up_resistance(term_voltage, term[:, index], vddq) for index in range(termination_count)],
    }


EDGE_PERIOD = 1600e-12
EDGE_START = 100e-12
EDGE_STOP = 1300e-12


def edge_deck(corner, driver_codes, output):
    """Each distinct code's driver into its pad, a 50 ohm line and the far-end termination, one rise and one fall."""
    lines = deck_head("zq driver edges", corner, ("driver",))
    lines.append(f"Vdata data_source 0 pulse(0 {{vdd}} {EDGE_START * 1e12:.0f}p 15p 15p "
                 f"{(EDGE_PERIOD / 2 - 15e-12) * 1e12:.0f}p {EDGE_PERIOD * 1e12:.0f}p)")
    saves = []
    for index, codes in enumerate(driver_codes):
        lines += [
            f"Rdata{index} data_source data{index} 50",
            driver_instance(f"driver{index}", f"data{index}", codes, f"pad{index}"),
            f"Xpad{index} pad{index} 0 pad",
            f"Tline{index} pad{index} 0 far{index} 0 z0=50 td=150p",
            f"Xfar_pad{index} far{index} 0 pad",
            f"Rtermination{index} far{index} vddq {{60*rscale}}",
        ]
        saves.append(f"v(pad{index})")
    lines += spice.transient(EDGE_STOP, saves, output)
    return "\n".join(lines) + "\n"


def edge_times(time, pad):
    """20-80 % rise and fall times of the pad's first rising and falling edge, from the levels each edge leaves and reaches."""
    from dilinkscan.measure import crossings

    time, pad = np.asarray(time), np.asarray(pad)

    def level(at):
        return float(np.interp(at, time, pad))

    rise_start, rise_end = EDGE_START - 20e-12, EDGE_START + 100e-12
    fall_launch = EDGE_START + EDGE_PERIOD / 2
    fall_start, fall_end = fall_launch - 20e-12, fall_launch + 100e-12
    if time[-1] < fall_end:
        raise MeasurementError("the edge run ends before the falling edge has settled")
    low, high = level(rise_start), level(rise_end)
    high_before, low_after = level(fall_start), level(fall_end)
    if high - low < 0.1 or high_before - low_after < 0.1:
        raise MeasurementError(f"the pad swings {high - low:.3f} V up and {high_before - low_after:.3f} V down")

    def first(level_value, direction, start, stop):
        window = (time >= start) & (time <= stop)
        found = crossings(time[window], pad[window], level_value, direction)
        if not len(found):
            raise MeasurementError(f"the pad never crosses {level_value:.3f} V on its {direction}")
        return found[0]

    rise = (first(low + 0.8 * (high - low), "rise", rise_start, rise_end)
            - first(low + 0.2 * (high - low), "rise", rise_start, rise_end))
    fall = (first(low_after + 0.2 * (high_before - low_after), "fall", fall_start, fall_end)
            - first(low_after + 0.8 * (high_before - low_after), "fall", fall_start, fall_end))
    return rise, fall


def worst(values):
    """(smallest, largest) over every seed's values; empty or non-finite fails."""
    flat = np.concatenate([np.atleast_1d(np.asarray(value, dtype=float)) for value in values]) if values else np.array([])
    if flat.size == 0 or not np.all(np.isfinite(flat)):
        raise MeasurementError("no finite values to pick the worst from")
    return float(flat.min()), float(flat.max())


# the bench

def seed_codes(result):
    """A seed's NRZ leg codes and slew setting; more than 46 units on a leg can't be split and fails."""
    return (ternary.leg_code(result.zpd_units, ternary.PULL_DOWN), ternary.leg_code(result.zpu_units, ternary.PULL_UP),
            training.slew_setting(result.slew_units))


def print_impedances(rpd, rpu, rtt):
    """The figures of the pull-down, pull-up and termination, each (smallest, largest) in ohms."""
    for name, (low, high) in (("rpd", rpd), ("rpu", rpu), ("rtt", rtt)):
        print(f"{name}_min_ohm = {low:.3f}")
        print(f"{name}_max_ohm = {high:.3f}")


def report_comparisons(comparator, wrong):
    """Print the comparator's sessions, its wrong forced reads and the bench's CPU so far, and return that CPU."""
    cpu = spice.cpu_seconds()
    print(f"# {comparator.rounds} comparison rounds in {comparator.decks} decks and {comparator.sessions} ngspice "
          f"sessions, {comparator.failed_sessions} sessions run again a deck a seed, {comparator.fallbacks} decks "
          f"rerun with a slower solver, {comparator.reruns} comparisons rerun with the whole high phase")
    for index, replica, swap, expected in wrong:
        print(f"# wrong forced read: seed {SEEDS[index]}, {replica}, swap {swap}, forced {'strong' if expected else 'weak'}")
    print(f"# CPU time {cpu:.0f} s, of which ngspice {sum(spice.CPU_SECONDS.values()):.0f} s")
    return cpu


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--forced-reads", action="store_true",
                        help="calibrate every seed and read the comparator forced strong and weak, without the "
                             "driver and termination decks")
    arguments = parser.parse_args(argv)
    corner = spice.corner_environment()
    folder = Path(corner["dir"])
    try:
        comparator = Comparator(corner, folder / "comparisons",
                                {index: seed_mismatch(seed) for index, seed in enumerate(SEEDS)})
        results = lockstep_calibrate(comparator, list(range(len(SEEDS))))
        failed = [SEEDS[index] for index, result in results.items() if isinstance(result, training.Failed)]
        for index, result in sorted(results.items()):
            if isinstance(result, training.Failed):
                print(f"# seed {SEEDS[index]}: no code ({result})")
            else:
                zpd, zpu, _ = seed_codes(result)
                print(f"# seed {SEEDS[index]}: zpu {result.zpu_units} units ({zpu:016b}), ztt {result.ztt}, "
                      f"zpd {result.zpd_units} units ({zpd:016b}), slew {result.slew_units} units "
                      f"(setting {training.slew_setting(result.slew_units)}), boundaries {result.boundaries}")
        if failed:
            # Forced reads still run, about the nominal cell's trips, so that a comparator that
            # reads backwards shows as wrong reads and not only as a missing code
            tables = replica_tables(corner, folder / "tables")
            nominal = training.zq_calibrate(training.table_compare(tables))
            checked = {index: nominal if isinstance(result, training.Failed) else result
                       for index, result in results.items()}
            wrong = forced_reads(comparator, tables, corner["vddq"], checked)
            report_comparisons(comparator, wrong)
            print(f"forced_reads = {len(wrong)}")
            print(f"# seeds {failed} found no code, so the driver and termination were not run")
            return 0
        # only the pull-down rows of the copy codes that the seeds found
        copies = [result.zpu_units for result in results.values()]
        tables = replica_tables(corner, folder / "tables", (min(copies), max(copies)))
        wrong = forced_reads(comparator, tables, corner["vddq"], results)
        if arguments.forced_reads:
            cpu = report_comparisons(comparator, wrong)
            print(f"forced_reads = {len(wrong)}")
            print(f"cpu_s = {cpu:.1f}")
            return 0

        driver_codes = sorted({seed_codes(result) for result in results.values()})
        termination_codes = sorted({result.ztt for result in results.values()})
        spice.run_parallel([
            (impedance_deck(corner, driver_codes, termination_codes), folder / "impedance", "impedance",
             ["pull_down.txt", "pull_up.txt", "termination.txt"]),
            (edge_deck(corner, driver_codes, "edges.txt"), folder / "edges", "edges", ["edges.txt"]),
        ])
        found = impedances(folder / "impedance", corner["vddq"], len(driver_codes), len(termination_codes))
        from dilinkscan.waveform import read_wrdata

        edges = read_wrdata(folder / "edges" / "edges.txt")
        times = [edge_times(edges["time"], edges[f"v(pad{index})"]) for index in range(len(driver_codes))]
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"zq bench failed: {error}", file=sys.stderr)
        return 1

    rpd = worst(found["pull_down"])
    rpu = worst(found["pull_up"])
    rtt = worst(found["termination"])
    rise = worst([rise for rise, _ in times])
    fall = worst([fall for _, fall in times])
    cpu = report_comparisons(comparator, wrong)
    print_impedances(rpd, rpu, rtt)
    print(f"rise_min_ps = {rise[0] * 1e12:.3f}")
    print(f"rise_max_ps = {rise[1] * 1e12:.3f}")
    print(f"fall_min_ps = {fall[0] * 1e12:.3f}")
    print(f"fall_max_ps = {fall[1] * 1e12:.3f}")
    print(f"forced_reads = {len(wrong)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
