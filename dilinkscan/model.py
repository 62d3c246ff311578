"""The model bench: a byte of nine lines through the MER model, with bus inversion, at an estimated 1e-12."""

import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dilinkscan import characterise, dbi, mer, plant, plots, spice, statistics, training, zq
from dilinkscan.lanedeck import Codes, code_nodes, driver_instance, nrz_streams
from dilinkscan.plots import plt
from dilinkscan.prbs import prbs

NOISE = 3e-3
JITTER = 1e-12
TIME_STEP = 1e-12
# instants scanned each side of the trained one, before the jitter's reach
SCAN_UI = 0.75
BITS = 1 << 18
WARM_UP = 48
CHUNK = 32768
SEED = 20240601
VOLTAGE_STEP = 0.5e-3
# reach of the extended tails beyond the sampled values
TAIL_MARGIN = 0.2
LINES = tuple(f"DQ{i}" for i in range(dbi.DATA_LINES)) + ("DBI",)


# sampling plan

def pulse_peak(victim, spu, ui):
    """Launch to the peak of a lone 1 after 00, in seconds."""
    pulse = np.array(victim.rise_00, dtype=float)
    pulse[spu:] += np.asarray(victim.fall_01, dtype=float)[:-spu]
    return float(np.argmax(pulse)) / spu * ui


@dataclass
class Plan:
    """Which bits each clock decides and when, for one delay code.

    clk_e decides bits first_bit[0] + 2k, launch_to_sample[0] after their own launch; clk_o the
    others. slicer_shift[s] is slicer s's own sampling delay less its phase's mean.
    """

    first_bit: tuple
    launch_to_sample: tuple
    slicer_shift: np.ndarray
    offsets: np.ndarray

    @property
    def instants(self):
        return len(self.offsets)

    def delay(self, slicer):
        """Launch to each scanned sample of a bit that this slicer decides, in seconds."""
        return self.launch_to_sample[slicer // 2] + self.slicer_shift[slicer] + self.offsets


def sampling_plan(characterisation, delay_code, offsets, peak=None):
    """peak is the launch to the main cursor's peak, the NRZ victim's own unless given."""
    ui = characterisation.ui
    if peak is None:
        peak = pulse_peak(characterisation.victim, characterisation.spu, ui)
    first, delays = [], []
    for instant in (characterisation.even_instant[delay_code], characterisation.odd_instant[delay_code]):
        bit = int(np.round((instant - peak) / ui))
        first.append(bit)
        delays.append(instant - bit * ui)
    if (first[1] - first[0]) % 2 != 1:
        raise ValueError(f"clk_e and clk_o both sample bits of parity {first[0] % 2} at delay code {delay_code}")
    own = np.asarray(characterisation.sampling_delay, dtype=float)
    shift = own - np.repeat([own[:2].mean(), own[2:].mean()], 2)
    return Plan(first_bit=tuple(first), launch_to_sample=tuple(delays), slicer_shift=shift,
                offsets=np.asarray(offsets, dtype=float))


def scan_offsets(ui, step=TIME_STEP, scan_ui=SCAN_UI, jitter=JITTER):
    """Instants around the trained one, wide enough for the eye and the jitter weights' reach."""
    reach = len(statistics.jitter_weights(step, jitter)) // 2
    count = int(np.ceil(scan_ui * ui / step)) + reach
    return np.arange(-count, count + 1) * step


# superposition

def balanced(rises, falls):
    """Rises and falls pulled to one common final swing, rises first.

    Fitted edges end a fraction of a millivolt apart, and over a few hundred thousand bits that
    difference would walk the line away from its levels. We move each edge's end to the mean
    swing along a ramp over its second half, where the response has settled.
    """
    rises = [np.asarray(edge, dtype=float) for edge in rises]
    falls = [np.asarray(edge, dtype=float) for edge in falls]
    swing = np.mean([edge[-1] for edge in rises] + [-edge[-1] for edge in falls])
    length = len(rises[0])
    ramp = np.clip((np.arange(length) - length / 2) / (length / 2 - 1), 0.0, 1.0)
    return ([edge + (swing - edge[-1]) * ramp for edge in rises] +
            [edge + (-swing - edge[-1]) * ramp for edge in falls])


class Superposition:
    """Sampled values of the victim line for every decided bit and scanned instant.

    Each line's value is the sum of its edges, shifted to their launches (Hybrid Statistical and
    Time-Domain Simulation Methodology for High-speed Links, Section III.A, equation 2), and the
    neighbours add their own edges as seen at the victim. Evaluated only at the sampling instants,
    the sum is one matrix product of edge indicators by tap values a slicer. Tap values are whole
    quanta (statistics.QUANTUM), so a sample is the same integer on every machine.
    """

    def __init__(self, characterisation, plan):
        self.ui = characterisation.ui
        self.spu = characterisation.spu
        self.level = int(statistics.to_quanta(characterisation.victim.level))
        self.plan = plan
        victim = characterisation.victim
        self.victim = mer.EdgeTable(balanced([victim.rise_00, victim.rise_10], [victim.fall_11, victim.fall_01]),
                                    self.spu, quantised=True)
        aggressors = characterisation.aggressors
        self.neighbours = [mer.EdgeTable(balanced([aggressors.rise[i]], [aggressors.fall[i]]), self.spu,
                                         quantised=True)
                           for i in range(2)]
        length = self.victim.rows.shape[1] / self.spu

        # taps from the latest bit that has reached the slicer to the earliest that still moves it
        delays = np.concatenate([plan.delay(s) for s in range(statistics.SLICER_COUNT)]) / self.ui
        self.tap_low = int(np.floor(-delays.max()))
        self.tap_high = int(np.ceil(length - delays.min())) + 1
        taps = (self.tap_low, self.tap_high)
        self.victim_table = [self.victim.table(plan.delay(s) / self.ui, taps) for s in range(statistics.SLICER_COUNT)]
        self.neighbour_table = [[edges.table(plan.delay(s) / self.ui, taps) for edges in self.neighbours]
                                for s in range(statistics.SLICER_COUNT)]

    def decided_bits(self, count):
        """Bits every slicer can decide with the whole of its taps inside the sequence."""
        low = max(WARM_UP, self.tap_high)
        high = count + min(self.tap_low, 0) - 1
        bits = np.arange(low, high)
        phase = np.where((bits - self.plan.first_bit[0]) % 2 == 0, 0, 1)
        return bits, phase

    def run_quanta(self, bits, neighbours):
        """Yield (victim alone, neighbours' share, slicer, sent bits) for chunks of one slicer's bits, in quanta."""
        bits = np.asarray(bits, dtype=np.int8)
        count = len(bits)
        if bits[0] != 1:
            raise ValueError("a line must start idle high, the level of its characterised edges")
        victim = self.victim.indicators(mer.victim_codes(bits), self.victim_table[0])
        others = []
        for side, neighbour in enumerate(neighbours):
            if neighbour is None:
                continue
            if len(neighbour) != count:
                raise ValueError(f"neighbour of {len(neighbour)} bits beside a line of {count}")
            edges = self.neighbours[side]
            others.append((side, edges.indicators(mer.aggressor_codes(neighbour), self.neighbour_table[0][side])))

        decided, phase = self.decided_bits(count)
        if decided.size == 0:
            raise ValueError(f"{count} bits are too few for taps of {self.tap_high - self.tap_low} UI")
        slicer = 2 * phase + 1 - bits[decided - 1]
        for s in range(statistics.SLICER_COUNT):
            mine = decided[slicer == s]
            for start in range(0, mine.size, CHUNK):
                rows = mine[start:start + CHUNK]
                alone = self.victim.values(self.victim_table[s], victim, rows)
                alone += self.level
                shared = np.zeros_like(alone)
                for side, indicators in others:
                    shared += self.neighbours[side].values(self.neighbour_table[s][side], indicators, rows)
                yield alone, shared, s, bits[rows]

    def run(self, bits, neighbours):
        """run_quanta in volts."""
        for alone, shared, s, sent in self.run_quanta(bits, neighbours):
            yield alone * statistics.QUANTUM, shared * statistics.QUANTUM, s, sent


# the byte

def byte_data(count, seed=SEED):
    """Independent PRBS31 on each of the eight data lines, from fixed seeds, after idle-high UIs."""
    seeds = np.random.default_rng(seed).integers(1, 1 << 31, dbi.DATA_LINES)
    data = np.stack([prbs(31, count - WARM_UP, seed=int(s)) for s in seeds], axis=1)
    return np.concatenate([np.ones((WARM_UP, dbi.DATA_LINES), dtype=np.int8), data])


@dataclass
class LineEye:
    line: str
    height: float
    quiet_height: float
    noiseless_height: float
    widths: np.ndarray
    noiseless_widths: np.ndarray
    bathtub: np.ndarray

    @property
    def width(self):
        return float(self.widths.min())

    @property
    def penalty(self):
        return self.quiet_height - self.height


@dataclass
class ByteEye:
    lines: list
    bits: int
    ui: float
    instants: np.ndarray = field(repr=False, default=None)
    superposition_seconds: float = 0.0

    def worst(self, name):
        """The line with the smallest figure (largest for the penalty)."""
        if not self.lines:
            raise ValueError("no lines")
        if name == "penalty":
            return max(self.lines, key=lambda line: line.penalty)
        return min(self.lines, key=lambda line: getattr(line, name))


def grid_for(characterisation):
    """Bins of VOLTAGE_STEP from -0.25 VDDQ to 1.5 VDDQ, the lowest edge taken down to a whole step."""
    vddq = characterisation.vddq
    step = int(statistics.to_quanta(VOLTAGE_STEP))
    low = int(np.floor(statistics.to_quanta(-0.25 * vddq) / step))
    high = int(np.ceil(statistics.to_quanta(1.5 * vddq) / step))
    return statistics.Grid(low * step * statistics.QUANTUM, VOLTAGE_STEP, high - low)


def line_histograms(superposition, grid, bits, neighbours, near):
    """Histograms with the neighbours switching over every instant, and quiet over `near` alone.

    Also returns the CPU seconds spent in the superposition itself.
    """
    switching = statistics.Histograms(grid, superposition.plan.instants)
    quiet = statistics.Histograms(grid, int(near.stop - near.start))
    spent = 0.0
    chunks = superposition.run_quanta(bits, neighbours)
    while True:
        started = time.process_time()
        chunk = next(chunks, None)
        spent += time.process_time() - started
        if chunk is None:
            break
        alone, shared, slicer, sent = chunk
        switching.add(alone + shared, slicer, sent)
        quiet.add(alone[:, near], slicer, sent)
    return switching, quiet, spent


def centre_openings(pmf, grid, weights, noise):
    """Each slicer's opening from distributions at the instants that the jitter weights reach."""
    if len(weights) != pmf.shape[0]:
        raise ValueError(f"{pmf.shape[0]} instants for jitter weights of {len(weights)}")
    mixed = np.tensordot(weights, pmf, axes=(0, 0))
    return np.array([statistics.opening(mixed[s, 1], mixed[s, 0], grid, noise)
                     for s in range(statistics.SLICER_COUNT)])


def slicer_eyes(histograms, thresholds, step, centre, noise=NOISE, jitter=JITTER):
    """Per slicer: opening at the centre instant, width at its threshold, and the jittered bathtub."""
    pmf = statistics.extend_class_tails(histograms.counts)
    weights = statistics.jitter_weights(step, jitter)
    reach = len(weights) // 2
    ones, zeros = statistics.error_ratios(pmf, histograms.grid, thresholds, noise)
    bathtub = np.maximum(statistics.apply_jitter(ones, weights), statistics.apply_jitter(zeros, weights))
    widths = np.array([statistics.open_width(bathtub[:, s], step, centre - reach)
                       for s in range(statistics.SLICER_COUNT)])
    heights = centre_openings(pmf[centre - reach:centre + reach + 1], histograms.grid, weights, noise)
    return heights, widths, bathtub


def noiseless(histograms, thresholds, step, centre):
    """Sampled eye, no tails, noise or jitter: opening at the centre and width at each threshold."""
    counts = histograms.counts
    occupied = counts > 0
    centres = histograms.grid.centres
    lowest_one = np.where(occupied[:, :, 1], centres, np.inf).min(axis=-1)
    highest_zero = np.where(occupied[:, :, 0], centres, -np.inf).max(axis=-1)
    height = float((lowest_one[centre] - highest_zero[centre]).min())
    thresholds = np.asarray(thresholds)[None, :]
    margin = np.minimum(lowest_one - thresholds, thresholds - highest_zero)
    ratios = np.where(margin > 0, 0.0, 1.0)
    widths = np.array([statistics.open_width(ratios[:, s], step, centre) for s in range(statistics.SLICER_COUNT)])
    return height, widths


def byte_eye(characterisation, codes, inversion, bits=BITS, step=TIME_STEP, noise=NOISE, jitter=JITTER):
    """Eye of every data-carrying line of the byte at the trained codes."""
    threshold_codes, delay_code = codes
    if len(threshold_codes) != statistics.SLICER_COUNT or not all(0 <= code < len(characterisation.dac_map)
                                                                  for code in threshold_codes):
        raise ValueError(f"threshold codes {threshold_codes} are not four DAC codes")
    if not 0 <= delay_code < len(characterisation.even_instant):
        raise ValueError(f"delay code {delay_code} is not one of the characterised codes")
    offsets = scan_offsets(characterisation.ui, step, jitter=jitter)
    plan = sampling_plan(characterisation, delay_code, offsets)
    superposition = Superposition(characterisation, plan)
    thresholds = characterisation.dac_map[list(threshold_codes)] + characterisation.offsets
    grid = grid_for(characterisation)
    centre = len(offsets) // 2
    reach = len(statistics.jitter_weights(step, jitter)) // 2
    near = slice(centre - reach, centre + reach + 1)

    data = byte_data(bits)
    lines = dbi.encode(data) if inversion else dbi.idle(data)
    carrying = range(len(LINES)) if inversion else range(dbi.DATA_LINES)
    eyes = []
    simulated = 0
    superposing = 0.0
    for index in carrying:
        neighbours = [lines[:, index - 1] if index > 0 else None,
                      lines[:, index + 1] if index + 1 < len(LINES) else None]
        switching, quiet, spent = line_histograms(superposition, grid, lines[:, index], neighbours, near)
        superposing += spent
        switching, quiet = switching.cropped(TAIL_MARGIN), quiet.cropped(TAIL_MARGIN)
        simulated += int(switching.counts[0].sum())
        heights, widths, bathtub = slicer_eyes(switching, thresholds, step, centre, noise, jitter)
        quiet_heights = centre_openings(statistics.extend_class_tails(quiet.counts), quiet.grid,
                                        statistics.jitter_weights(step, jitter), noise)
        clean_height, clean_widths = noiseless(switching, thresholds, step, centre)
        eyes.append(LineEye(line=LINES[index], height=float(heights.min()), quiet_height=float(quiet_heights.min()),
                            noiseless_height=clean_height, widths=widths, noiseless_widths=clean_widths,
                            bathtub=bathtub))
    return ByteEye(lines=eyes, bits=simulated, ui=characterisation.ui, instants=offsets[reach:len(offsets) - reach],
                   superposition_seconds=superposing)


# energy

# low enough that every device capacitance at the pads charges fully through its leg
PROBE_FREQUENCY = 100e6
CODE_WIDTHS = {"zpd": 16, "zpu": 16, "ztt": 8, "slew": 2}
SUPPLY_LINE = re.compile(r"^line_supply (low|high) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
PROBE_LINE = re.compile(r"^pad_admittance (low|high) (\S+) (\S+)\s*$", re.MULTILINE)


def line_codes(characterisation):
    """The calibrated driver, termination and slew codes that the characterisation ran with."""
    codes = characterisation.extra.get("codes")
    if not isinstance(codes, dict):
        raise ValueError("characterisation holds no ZQ codes")
    checked = {}
    for name, width in CODE_WIDTHS.items():
        value = codes.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
            raise ValueError(f"ZQ code {name} = {value!r} is not a {width}-bit code")
        checked[name] = value
    return checked


def supply_deck(corner, codes):
    """One line at DC, the driver's pull-down and then its pull-up against the termination.

    The channel netlist sets the DC resistance between them. Beside the line, each pad with its
    own driver or termination is held at mid-swing from a supply of its own and probed with AC
    for its capacitance, once in each driver state.
    """
    driver = Codes(zpd=codes["zpd"], zpu=codes["zpu"], slew=codes["slew"])
    termination = code_nodes(codes["ztt"], 8)
    lines = zq.deck_head("dilinkscan line supply", corner, ("driver", "termination", "channel"))
    lines += [
        "Vddq_bench vddq_bench 0 {vddq}",
        "Vddq_probe vddq_probe 0 {vddq}",
        "Vdata data 0 0",
        "",
        "* the line, neighbours and WCK idle high",
        driver_instance(driver, nrz_streams("data")),
        "Xchannel pad_tx agg1_tx agg2_tx wckt_tx wckc_tx inp agg1_rx agg2_rx wckt_rx wckc_rx 0 channel",
        f"Xtermination inp {termination} vddq vdd 0 termination",
    ]
    for node in ("agg1", "agg2", "wckt", "wckc"):
        lines += [f"Ridle_{node} {node}_tx vddq_bench 40", f"Rterm_{node} {node}_rx vddq_bench 60"]
    lines += [
        "",
        "* capacitance probes",
        driver_instance(driver, nrz_streams("data"), "probe_tx", "driver_probe", "vddq_probe"),
        "Xpad_probe_tx probe_tx 0 pad",
        "Vprobe_tx probe_tx 0 dc {0.7*vddq} ac 1",
        f"Xtermination_probe probe_rx {termination} vddq_probe vdd 0 termination",
        "Xpad_probe_rx probe_rx 0 pad",
        "Vprobe_rx probe_rx 0 dc {0.7*vddq} ac 1",
        "",
        ".control",
        "set num_threads=1",
        "* Straight to gmin stepping: the driver's plain Newton fails here after all its iterations",
        "option noopiter",
    ]

    def levels(state):
        return ["let drawn = -i(vddq)", "let tx = v(pad_tx)", "let rx = v(inp)",
                f'echo "line_supply {state} $&drawn $&tx $&rx"', f'set {state}_tx = "$&tx"',
                f'set {state}_rx = "$&rx"']

    def admittance(state):
        return [f"ac lin 1 {PROBE_FREQUENCY:.6g} {PROBE_FREQUENCY:.6g}", "let probe_tx = -imag(i(vprobe_tx))",
                "let probe_rx = -imag(i(vprobe_rx))", f'echo "pad_admittance {state} $&probe_tx $&probe_rx"']

    lines += ["op", "let high = v(vdd)", 'set high_text = "$&high"', *levels("low"),
              "alter vdata dc=$high_text", "op", *levels("high")]
    lines += [
        "let middle_tx = ($low_tx + $high_tx) / 2",
        "let middle_rx = ($low_rx + $high_rx) / 2",
        'set middle_tx_text = "$&middle_tx"',
        'set middle_rx_text = "$&middle_rx"',
        "alter vprobe_tx dc=$middle_tx_text",
        "alter vprobe_rx dc=$middle_rx_text",
    ]
    lines += ["alter vdata dc=0", *admittance("low"), "alter vdata dc=$high_text", *admittance("high")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class LineSupply:
    """What one line draws from VDDQ: its DC current in each state and its pads' charge per transition."""

    vddq: float
    low_current: float
    high_current: float
    swing: tuple
    capacitance: tuple

    def __post_init__(self):
        values = [self.vddq, self.low_current, self.high_current, *self.swing, *self.capacitance]
        if len(self.swing) != 2 or len(self.capacitance) != 2 or not np.all(np.isfinite(values)):
            raise ValueError("line supply needs finite currents and a swing and capacitance at each pad")
        if not self.vddq > 0 or not self.low_current > 0:
            raise ValueError(f"a line sending 0 draws {self.low_current:.3g} A from {self.vddq} V")
        if not 0 <= self.high_current < self.low_current:
            raise ValueError(f"a line sending 1 draws {self.high_current:.3g} A, against "
                             f"{self.low_current:.3g} A sending 0")
        if not all(0 < swing <= self.vddq for swing in self.swing) or not all(c > 0 for c in self.capacitance):
            raise ValueError(f"pad swings {self.swing} V or capacitances {self.capacitance} F out of range")

    @property
    def transition_energy(self):
        """Energy from VDDQ per transition of the line, beyond its DC currents.

        A rise draws C dV VDDQ into a pad and a fall withholds C dV (VDDQ - dV) from the
        termination, so a rise and a fall together cost C dV^2 at each pad.

        The channel's own 6.8 pF is left out. The line is close to matched at both ends, so the
        charge that it holds travels with the wave that the DC currents already count; taken as
        lumped it would add 0.6 pJ a transition. A transient of the driver, channel and
        termination at tt drew 0.045 pJ a transition above the DC currents with alternating bits
        and 0.11 pJ with runs of four, against 0.042 pJ from this sum, so the switching term is
        low by up to 0.07 pJ a transition at long runs.
        """
        return 0.5 * sum(c * swing ** 2 for c, swing in zip(self.capacitance, self.swing))


def parse_supply(text, vddq):
    """A LineSupply from the supply deck's log; every state must be printed once, as numbers."""
    found = {}
    for pattern, kind in ((SUPPLY_LINE, "line_supply"), (PROBE_LINE, "pad_admittance")):
        for match in pattern.finditer(text):
            key = (kind, match.group(1))
            if key in found:
                raise ValueError(f"{kind} {match.group(1)} printed twice")
            try:
                found[key] = [float(value) for value in match.groups()[1:]]
            except ValueError:
                raise ValueError(f"{kind} {match.group(1)}: a value is not a number") from None
    missing = [f"{kind} {state}" for kind in ("line_supply", "pad_admittance") for state in ("low", "high")
               if (kind, state) not in found]
    if missing:
        raise ValueError("supply deck printed no " + ", ".join(missing))
    (low_current, low_tx, low_rx), (high_current, high_tx, high_rx) = (found["line_supply", state]
                                                                       for state in ("low", "high"))
    admittance = np.mean([found["pad_admittance", state] for state in ("low", "high")], axis=0)
    return LineSupply(vddq=vddq, low_current=low_current, high_current=high_current,
                      swing=(high_tx - low_tx, high_rx - low_rx),
                      capacitance=tuple(float(y) / (2 * np.pi * PROBE_FREQUENCY) for y in admittance))


def line_supply(corner, characterisation, folder):
    codes = line_codes(characterisation)
    log = spice.run(supply_deck(corner, codes), folder, "supply")
    return parse_supply(Path(log).read_text(), characterisation.vddq)


@dataclass
class ByteEnergy:
    lines: int
    uis: int
    zeros: int
    transitions: int
    static: float
    switching: float

    @property
    def per_bit(self):
        return (self.static + self.switching) / (dbi.DATA_LINES * self.uis)

    @property
    def zero_fraction(self):
        return self.zeros / (self.lines * self.uis)

    @property
    def transitions_per_ui(self):
        """A line, on average."""
        return self.transitions / (self.lines * self.uis)


def sent_lines(data, inversion):
    """The lines that carry the byte: DQ0 to DQ7 and DBI with inversion, DQ0 to DQ7 without."""
    return dbi.encode(data) if inversion else dbi.idle(data)[:, :dbi.DATA_LINES]


def byte_energy(lines, supply, ui):
    """Energy from VDDQ of every line over its UIs, DC in each state and the pads' charge at each transition."""
    lines = np.asarray(lines)
    if lines.ndim != 2 or lines.shape[0] < 2 or not np.all((lines == 0) | (lines == 1)):
        raise ValueError(f"lines of shape {lines.shape} are not UIs of 0 and 1 by line")
    zeros = int(np.count_nonzero(lines == 0))
    transitions = int(np.count_nonzero(np.diff(lines, axis=0)))
    static = supply.vddq * ui * (zeros * supply.low_current + (lines.size - zeros) * supply.high_current)
    return ByteEnergy(lines=lines.shape[1], uis=lines.shape[0], zeros=zeros, transitions=transitions,
                      static=static, switching=transitions * supply.transition_energy)


def energy_report(supply, energies):
    """Figure lines of energy per bit with bus inversion on and off."""
    print(f"# VDDQ at the calibrated codes: a line sending 0 draws {supply.low_current * 1e3:.3f} mA, one sending 1 "
          f"{supply.high_current * 1e6:.2f} uA; pads swing {supply.swing[0] * 1e3:.1f} mV at the driver and "
          f"{supply.swing[1] * 1e3:.1f} mV at the receiver")
    print(f"# switching: characterised pads with their driver and termination, {supply.capacitance[0] * 1e15:.1f} and "
          f"{supply.capacitance[1] * 1e15:.1f} fF by AC at {PROBE_FREQUENCY / 1e6:.0f} MHz, "
          f"{supply.transition_energy * 1e12:.4f} pJ a transition")
    for inversion, suffix in ((True, ""), (False, "_dbi_off")):
        energy = energies[inversion]
        print(f"# bus inversion {'on' if inversion else 'off'}, {energy.lines} lines over {energy.uis} UIs: zeros "
              f"{energy.zero_fraction:.4f} of line UIs, {energy.transitions_per_ui:.4f} transitions a line a UI, "
              f"static {energy.static / (dbi.DATA_LINES * energy.uis) * 1e12:.4f} and switching "
              f"{energy.switching / (dbi.DATA_LINES * energy.uis) * 1e12:.4f} pJ a bit")
        print(f"energy{suffix}_pj_per_bit = {energy.per_bit * 1e12:.4f}")
    print("# left out: the channel's own capacitance, which travels with the wave that the termination's "
          "DC current already counts, and the pre-driver, serialiser, clocks and receiver")


# bench

def train_codes(characterisation):
    """Codes from dq_logic's training rule on the plant, None if it ends FAILED, and the result."""
    result = training.train(plant.Plant(characterisation))
    if result.state != "READY":
        return None, result
    return (tuple(int(code) for code in result.thr_codes), int(result.dly_code)), result


def bathtub_plot(eye, title, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    worst = eye.worst("width")
    instants = eye.instants / eye.ui
    for s, name in enumerate(mer.SLICERS):
        ratio = np.clip(worst.bathtub[:, s], 1e-30, 1.0)
        axes.plot(instants, np.log10(ratio), linewidth=1.0, label=name)
    axes.axhline(np.log10(statistics.TARGET), color="grey", linewidth=0.6, linestyle="--")
    axes.set_ylim(-30, 0)
    axes.set_xlabel("sampling instant from the trained one (UI)")
    axes.set_ylabel("log10 error ratio, estimate")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    plots.save_small(figure, path)


def cpu_seconds(who):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


def report(eye, suffix, condition):
    """Figure lines of one bus inversion setting; rates are estimates with their noise and jitter."""
    height = eye.worst("height")
    width = eye.worst("width")
    penalty = eye.worst("penalty")
    estimate = (f"# estimate at 1e-12 with {NOISE * 1e3:.0f} mV rms input noise and {JITTER * 1e12:.0f} ps rms "
                f"WCK jitter, {condition}")
    print(f"{estimate}, worst of {len(eye.lines)} lines ({height.line})")
    print(f"eye_height{suffix}_mv = {height.height * 1e3:.2f}")
    print(f"{estimate}, worst of {len(eye.lines)} lines ({width.line})")
    print(f"eye_width{suffix}_ui = {width.width / eye.ui:.4f}")
    print(f"{estimate}, eye height with the neighbours quiet less with them switching, the victim's coded "
          f"sequence held, worst line ({penalty.line}: {penalty.quiet_height * 1e3:.1f} against "
          f"{penalty.height * 1e3:.1f} mV)")
    print(f"crosstalk_penalty{suffix}_mv = {penalty.penalty * 1e3:.2f}")
    clean = min(eye.lines, key=lambda line: line.noiseless_height)
    narrow = min(eye.lines, key=lambda line: line.noiseless_widths.min())
    print(f"# sampled eye, no noise, jitter or tail fit: height {clean.noiseless_height * 1e3:.1f} mV ({clean.line}), "
          f"width {narrow.noiseless_widths.min() / eye.ui:.3f} UI ({narrow.line})")


def main():
    corner = spice.corner_environment()
    folder = Path(corner["dir"])
    characterisation = characterise.characterise(corner, folder)
    characterisation.to_json(folder / "characterisation.json", generated="model bench")
    ngspice = cpu_seconds(resource.RUSAGE_CHILDREN)
    print(f"# characterisation at {corner['corner']}: ngspice CPU time {ngspice:.0f} s")

    codes, result = train_codes(characterisation)
    if codes is None:
        # No trained codes means no eye at them, which the width rows must see as a failure
        print(f"# training on the plant ended {result.state} ({result.cause_name}): the link has no trained "
              f"codes, so its eye width is 0 and no other figure can be measured")
        print("eye_width_ui = 0")
        print("eye_width_dbi_off_ui = 0")
        return 0
    print(f"# codes from the training rule on the plant: delay {codes[1]}, thresholds "
          f"{' '.join(str(code) for code in codes[0])} (e+ e- o+ o-)")
    supply = line_supply(corner, characterisation, folder / "supply")
    print(f"# the receiver swings {supply.swing[1] * 1e3:.1f} mV at DC, and the characterised edges settle at "
          f"{-characterisation.victim.fall_11[-1] * 1e3:.1f} mV")

    started = cpu_seconds(resource.RUSAGE_SELF)
    eyes = {inversion: byte_eye(characterisation, codes, inversion) for inversion in (True, False)}
    spent = cpu_seconds(resource.RUSAGE_SELF) - started
    bits = sum(eye.bits for eye in eyes.values())

    report(eyes[True], "", "bus inversion on")
    report(eyes[False], "_dbi_off", "bus inversion off")
    print(f"# {bits} bits superposed on nine lines with inversion and eight without, {BITS} UIs a line")
    print(f"bits_simulated = {bits}")
    data = byte_data(BITS)[WARM_UP:]
    energy_report(supply, {inversion: byte_energy(sent_lines(data, inversion), supply, characterisation.ui)
                           for inversion in (True, False)})
    superposing = sum(eye.superposition_seconds for eye in eyes.values())
    print(f"# speed: superposition {bits / superposing:.3g} bits per CPU second, with histograms and tails "
          f"{bits / spent:.3g}")
    bathtub_plot(eyes[True], f"model at {corner['corner']}: bathtub of {eyes[True].worst('width').line}, bus "
                 f"inversion on, {NOISE * 1e3:.0f} mV rms noise and {JITTER * 1e12:.0f} ps rms jitter",
                 folder / "bathtub.png")
    total = cpu_seconds(resource.RUSAGE_SELF) + cpu_seconds(resource.RUSAGE_CHILDREN)
    print(f"# CPU time: ngspice {ngspice:.0f} s, bench in all {total:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
