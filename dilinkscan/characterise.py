"""Characterisation of one corner for the MER model: edges, slicers, DACs and the WCK delay codes."""

import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from dilinkscan import measure, mer, pam3mer, spice, ternary, training, waveform, wck, zq
from dilinkscan.lanedeck import (BENCH_CELLS, EDGE, UI, Codes, Stimulus, Timing, bench_reference, clock_pin_deck,
                                 clock_source, edge_deck, mismatch_parameters)
from dilinkscan.prbs import prbs

SLICER_NODES = ("ep", "em", "op", "om")
CLOCK_OF = {"ep": "clk_e", "em": "clk_e", "op": "clk_o", "om": "clk_o"}
PERIOD = 2 * UI


# the characterisation of one corner

VICTIM_EDGES = ("rise_00", "rise_10", "fall_11", "fall_01")
DAC_CODES = 64
DELAY_CODES = 128


@dataclass
class Characterisation:
    """What the model and the plant need of one corner, in volts and seconds.

    Edges are step responses at the slicer input, sample 0 at the bit's launch from the mux tree,
    spu samples a UI. Offsets and sampling delays are in slicer order e+ e- o+ o-; a slicer decides
    1 when v(inp) - v(ref) exceeds its offset. even_instant[code] is the first clk_e sampling
    instant after bit 0's launch at code 0, carried over the codes without wrapping, so clk_e
    samples at even_instant[code] + 2k UI. odd_instant[code] is the clk_o instant that follows it,
    about one UI later. Both include the mean sampling delay of their two slicers, and
    sampling_delay keeps each slicer's own.

    zq, when present, holds the ZQ cell's margin tables in volts, positive where the replica is
    stronger than its target: one a search code for pull_up (96), termination (256) and slew (32),
    one a search code for each pull-up unit count 0 to 47 for pull_down, and the reference
    voltage of each replica in reference_v.

    pam3, when present, holds the PAM3 edges at the same samples a UI (pam3mer.Pam3Edges). A record
    of the pam3 bench has victim and aggressors None, since that bench runs no NRZ edge deck.
    """

    corner: str
    vdd: float
    vddq: float
    ui: float
    spu: int
    victim: mer.VictimEdges | None
    aggressors: mer.AggressorEdges | None
    offsets: np.ndarray
    sampling_delay: np.ndarray
    dac_map: np.ndarray
    dac_settle_tau: float
    even_instant: np.ndarray
    odd_instant: np.ndarray
    delay_settle: float
    source: str = ""
    extra: dict = field(default_factory=dict)
    zq: dict | None = None
    pam3: pam3mer.Pam3Edges | None = None

    def __post_init__(self):
        self.validate()

    @property
    def nrz_edges(self):
        return self.victim is not None

    @property
    def data_latency(self):
        """Launch to the 50 % point of the rising edge after 00, in seconds."""
        if not self.nrz_edges:
            raise ValueError(f"the characterisation at {self.corner} holds no NRZ edges")
        edge = self.victim.rise_00
        return float(np.argmax(edge >= 0.5 * edge[-1])) / self.spu * self.ui

    def validate(self):
        self.spu = int(self.spu)
        if self.spu < 1 or not self.ui > 0:
            raise ValueError(f"spu {self.spu} and ui {self.ui} must be positive")
        if (self.victim is None) != (self.aggressors is None):
            raise ValueError("victim and neighbour edges must be both present or both left out")
        if self.nrz_edges:
            self._check_nrz_edges()
        for name, size in (("offsets", 4), ("sampling_delay", 4), ("dac_map", DAC_CODES),
                           ("even_instant", DELAY_CODES), ("odd_instant", DELAY_CODES)):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (size,) or not np.all(np.isfinite(value)):
                raise ValueError(f"{name} is not {size} finite values")
            setattr(self, name, value)
        if np.any(np.diff(self.dac_map) <= 0):
            raise ValueError("DAC map does not rise")
        if np.any(np.diff(self.even_instant) <= 0) or np.any(np.diff(self.odd_instant) <= 0):
            raise ValueError("sampling instants do not rise with the delay code")
        if not 0 <= self.even_instant[0] < 2 * self.ui:
            raise ValueError(f"even_instant[0] {self.even_instant[0]:.4g} s is not within the first 2 UI")
        gap = self.odd_instant - self.even_instant
        if np.any(gap <= 0) or np.any(gap >= 2 * self.ui):
            raise ValueError("odd instants do not follow the even ones within 2 UI")
        for name in ("dac_settle_tau", "delay_settle"):
            if not np.isfinite(getattr(self, name)) or getattr(self, name) <= 0:
                raise ValueError(f"{name} {getattr(self, name)} is not positive")
        if self.zq is not None:
            self.zq = self._checked_zq(self.zq)
        if self.pam3 is not None:
            if not isinstance(self.pam3, pam3mer.Pam3Edges):
                raise ValueError("PAM3 section is not a set of PAM3 edges")
            self.pam3.validate()
            if self.pam3.spu != self.spu:
                raise ValueError(f"PAM3 edges taken at {self.pam3.spu} samples a UI, not {self.spu}")

    def _check_nrz_edges(self):
        length = len(self.victim.rise_00)
        if length == 0 or length % self.spu:
            raise ValueError(f"edges of {length} samples are not whole UIs at {self.spu} a UI")
        edges = [getattr(self.victim, name) for name in VICTIM_EDGES] + list(self.aggressors.rise)
        edges += list(self.aggressors.fall)
        if len(self.aggressors.rise) != 2 or len(self.aggressors.fall) != 2:
            raise ValueError("need the rise and fall of two neighbours")
        for edge in edges:
            edge = np.asarray(edge, dtype=float)
            if edge.shape != (length,) or not np.all(np.isfinite(edge)):
                raise ValueError(f"an edge of shape {edge.shape} is not {length} finite samples")
        if self.victim.spu != self.spu or self.aggressors.spu != self.spu:
            raise ValueError(f"edges taken at {self.victim.spu} and {self.aggressors.spu} samples a UI, "
                             f"not {self.spu}")

    @staticmethod
    def _checked_zq(tables):
        if not isinstance(tables, dict):
            raise ValueError("ZQ tables are not a record of replicas")
        codes = {replica: training.ZQ_TOP[replica] + 1 for replica in training.ZQ_REPLICAS}
        shapes = dict(codes, pull_down=(training.DRIVER_UNITS + 1, codes["pull_down"]))
        checked = {}
        for replica in training.ZQ_REPLICAS:
            try:
                margins = np.asarray(tables[replica], dtype=float)
            except KeyError:
                raise ValueError(f"ZQ tables hold no {replica} table") from None
            except (TypeError, ValueError):
                raise ValueError(f"ZQ {replica} table is not numbers") from None
            if margins.shape != np.empty(shapes[replica]).shape or not np.all(np.isfinite(margins)):
                raise ValueError(f"ZQ {replica} table of shape {margins.shape} is not {shapes[replica]} finite margins")
            checked[replica] = margins
        reference = tables.get("reference_v")
        try:
            checked["reference_v"] = {replica: float(reference[replica]) for replica in training.ZQ_REPLICAS}
        except (KeyError, TypeError, ValueError):
            raise ValueError("ZQ tables lack a reference voltage for every replica") from None
        if not all(np.isfinite(list(checked["reference_v"].values()))):
            raise ValueError("a ZQ reference voltage is not finite")
        return checked

    def resampled(self, spu):
        """A copy with edges at fewer samples a UI; spu must divide the present one."""
        if spu < 1 or self.spu % spu:
            raise ValueError(f"{spu} samples a UI does not divide {self.spu}")
        step = self.spu // spu
        victim = aggressors = None
        if self.nrz_edges:
            victim = replace(self.victim, spu=spu, **{name: np.asarray(getattr(self.victim, name))[::step]
                                                       for name in VICTIM_EDGES})
            aggressors = replace(self.aggressors, spu=spu,
                                 rise=[np.asarray(e)[::step] for e in self.aggressors.rise],
                                 fall=[np.asarray(e)[::step] for e in self.aggressors.fall])
        pam3 = None if self.pam3 is None else self.pam3.resampled(spu)
        return replace(self, spu=spu, victim=victim, aggressors=aggressors, pam3=pam3)

    def to_dict(self, generated=None):
        data = {"generated": generated} if generated else {}
        data.update({
            "corner": self.corner, "vdd": self.vdd, "vddq": self.vddq, "ui": self.ui, "spu": self.spu,
            "source": self.source, "victim": None, "aggressors": None,
        })
        if self.nrz_edges:
            data["victim"] = {"level": self.victim.level, "residual_rms": self.victim.residual_rms,
                              **{name: _list(getattr(self.victim, name)) for name in VICTIM_EDGES}}
            data["aggressors"] = {"level": self.aggressors.level, "residual_rms": self.aggressors.residual_rms,
                                  "rise": [_list(edge) for edge in self.aggressors.rise],
                                  "fall": [_list(edge) for edge in self.aggressors.fall]}
        data.update({
            "offsets": _list(self.offsets), "sampling_delay": _list(self.sampling_delay),
            "dac_map": _list(self.dac_map), "dac_settle_tau": self.dac_settle_tau,
            "even_instant": _list(self.even_instant), "odd_instant": _list(self.odd_instant),
            "delay_settle": self.delay_settle, "extra": self.extra,
        })
        if self.zq is not None:
            data["zq"] = {replica: np.asarray(self.zq[replica], dtype=float).tolist()
                          for replica in training.ZQ_REPLICAS}
            data["zq"]["reference_v"] = dict(self.zq["reference_v"])
        if self.pam3 is not None:
            data["pam3"] = self.pam3.to_dict()
        return data

    def to_json(self, path, generated=None):
        """One key a line, arrays on theirs, so the note on what generated a file leads it."""
        items = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in self.to_dict(generated).items()]
        Path(path).write_text("{\n" + ",\n".join(items) + "\n}\n")

    @classmethod
    def from_dict(cls, data):
        try:
            spu = data["spu"]
            # a record without NRZ edges says so with null, and a missing key is garbled
            victim = aggressors = None
            if data["victim"] is not None:
                victim = mer.VictimEdges(level=float(data["victim"]["level"]),
                                         residual_rms=float(data["victim"]["residual_rms"]), spu=spu,
                                         **{name: np.array(data["victim"][name], dtype=float)
                                            for name in VICTIM_EDGES})
            if data["aggressors"] is not None:
                aggressors = mer.AggressorEdges(rise=[np.array(e, dtype=float) for e in data["aggressors"]["rise"]],
                                                fall=[np.array(e, dtype=float) for e in data["aggressors"]["fall"]],
                                                level=float(data["aggressors"]["level"]),
                                                residual_rms=float(data["aggressors"]["residual_rms"]), spu=spu)
            return cls(corner=str(data["corner"]), vdd=float(data["vdd"]), vddq=float(data["vddq"]),
                       ui=float(data["ui"]), spu=spu, victim=victim, aggressors=aggressors,
                       offsets=np.array(data["offsets"], dtype=float),
                       sampling_delay=np.array(data["sampling_delay"], dtype=float),
                       dac_map=np.array(data["dac_map"], dtype=float), dac_settle_tau=float(data["dac_settle_tau"]),
                       even_instant=np.array(data["even_instant"], dtype=float),
                       odd_instant=np.array(data["odd_instant"], dtype=float),
                       delay_settle=float(data["delay_settle"]), source=str(data.get("source", "")),
                       extra=dict(data.get("extra", {})), zq=data.get("zq"),
                       pam3=None if data.get("pam3") is None else pam3mer.Pam3Edges.from_dict(data["pam3"], spu))
        except (KeyError, TypeError) as error:
            raise ValueError(f"characterisation record incomplete or garbled: {error!r}") from None

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path}: not a characterisation record")
        return cls.from_dict(data)


def _list(values):
    return [float(value) for value in np.asarray(values, dtype=float)]


def synthetic(corner="tt", spu=25, edge_ui=32):
    """A plausible typical corner built from closed-form shapes, for tests that need no ngspice run."""
    vddq = {"tt": 0.70, "ss": 0.665, "ff": 0.735}.get(corner, 0.70)
    t = np.arange(edge_ui * spu) / spu
    after = np.clip(t - 2.9, 0.0, None)

    # POD edges: the pull-down is faster, and an edge after a single bit carries a small bump
    swing = vddq * 0.6
    skin = 0.22
    rise = swing * ((1 - skin) * (1 - np.exp(-after / 0.60)) + skin * (1 - np.exp(-after / 5.0)))
    fall = -swing * ((1 - skin) * (1 - np.exp(-after / 0.50)) + skin * (1 - np.exp(-after / 5.0)))
    bump = 0.012 * after / 0.8 * np.exp(1 - after / 0.8)
    victim = mer.VictimEdges(level=vddq, rise_00=rise, rise_10=rise + bump, fall_11=fall, fall_01=fall - 0.6 * bump,
                             residual_rms=0.0, spu=spu)

    # far-end crosstalk: a short pulse of the edge's sign
    def pulse(height):
        return height * np.exp(-((t - 3.0) / 0.35) ** 2)

    aggressors = mer.AggressorEdges(rise=[pulse(0.008), pulse(0.006)], fall=[pulse(-0.009), pulse(-0.007)],
                                    level=vddq, residual_rms=0.0, spu=spu)

    # 1.5 ps a delay code, code 64 near the middle of the eye
    lsb = 5.15e-3 * vddq / 0.70
    dac_map = 0.7 * vddq + lsb * (np.arange(DAC_CODES) - 32)
    delays = np.array([3.1e-12, 2.6e-12, 3.4e-12, 2.9e-12])
    even = 0.35 * UI + 0.5 * (delays[0] + delays[1]) + 1.5e-12 * np.arange(DELAY_CODES)
    odd = even + UI + 0.4e-12 + 0.5 * (delays[2] + delays[3] - delays[0] - delays[1])

    # ZQ replicas as ideal conductances against their targets. The legs are mostly resistor and
    # move less with the corner than the transistor-only slew replica. A replica of n units at
    # its target balances a divider whose reference sits at `ratio` of VDDQ.
    leg, transistor = {"ss": (0.80, 0.76), "ff": (1.18, 1.30)}.get(corner, (1.0, 1.0))
    half_units = np.arange(96) / 2

    def margins(units, target, ratio=0.5):
        conductance = units / target
        return vddq * (conductance / (1 + conductance) - ratio)

    pull_up_target = 24.3 / leg
    pull_down = []
    for zpu_units in range(48):
        # the pull-down replica pulls against a pull-up copy at zpu_units, and 40 ohm against
        # 60 ohm balances at 0.4 VDDQ
        pull_up = zpu_units / pull_up_target
        pulled = 1.5 * half_units / (23.6 / leg)
        node = np.divide(pull_up, pull_up + pulled, out=np.zeros_like(pulled), where=pull_up + pulled > 0)
        pull_down.append(vddq * (0.4 - node))
    zq = {"pull_up": margins(half_units, pull_up_target), "termination": margins(np.arange(256), 96.4 / leg),
          "pull_down": np.array(pull_down), "slew": margins(np.arange(32), 15.6 / transistor),
          "reference_v": {"pull_up": 0.5 * vddq, "termination": 0.5 * vddq, "pull_down": 0.4 * vddq,
                          "slew": 0.5 * vddq}}

    return Characterisation(
        corner=corner, vdd=vddq, vddq=vddq, ui=UI, spu=spu, victim=victim, aggressors=aggressors,
        offsets=np.array([-0.031, 0.006, -0.009, 0.013]), sampling_delay=delays, dac_map=dac_map,
        dac_settle_tau=1.2e-9, even_instant=even, odd_instant=odd, delay_settle=0.6e-9,
        source="synthetic: closed-form edges and ZQ replicas, no simulation", zq=zq)


DAC_STEP = (16, 48)
DAC_STEP_AT = 1e-9
DAC_STEP_WINDOW = 16e-9


def dac_map_deck(corner, output="dac_step.txt"):
    """Every DAC code at its operating point, then one 32-code step into a slicer's reference gate."""
    low, high = DAC_STEP
    lines = [
        f"threshold DAC map at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "Vdd vdd 0 {vdd}",
        "Vddq vddq 0 {vddq}",
    ]
    for bit in range(6):
        source = f"Vc{bit} c{bit} 0 0"
        if (low ^ high) >> bit & 1:
            start, end = ("0", "{vdd}") if high >> bit & 1 else ("{vdd}", "0")
            at = DAC_STEP_AT * 1e12
            source += f" pwl(0 {start} {at:.0f}p {start} {at + 20:.0f}p {end})"
        lines.append(source)
    lines += [
        "Xdac c0 c1 c2 c3 c4 c5 ref vddq vdd 0 threshold_dac",
        "* the slicer's reference device, drain at its precharge level",
        "Vprecharge precharge 0 {vdd}",
        "Nload precharge ref 0 0 nmos_slvt l=20n nfin=6",
        ".control",
        "set num_threads=1",
        "* Straight to gmin stepping: plain Newton can settle on a false point with these models",
        "option noopiter",
        "* At ff, code 10 ended on a false point after the default gmin steps and finds the real one in 20",
        "option gminsteps=20",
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
    ]
    for bit in range(6):
        if not (low ^ high) >> bit & 1:
            lines.append(f"alter vc{bit} dc = {corner['vdd'] if low >> bit & 1 else 0}")
    lines += [
        f"tran 2p {DAC_STEP_WINDOW * 1e9:.0f}n 0 20p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {output} v(ref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dac_settle_tau(t, v, dac_map, step=DAC_STEP, at=DAC_STEP_AT):
    """First-order time constant that reaches half an LSB of the step when the DAC does."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    low, high = (dac_map[code] for code in step)
    half = 0.5 * (dac_map[-1] - dac_map[0]) / (len(dac_map) - 1)
    if t.size < 2 or t[-1] < at + 1e-9 or not np.all(np.isfinite(v)):
        raise ValueError("DAC step trace is empty, short or not finite")
    if abs(v[0] - low) > half:
        raise ValueError(f"DAC step starts at {v[0]:.4f} V, not at code {step[0]} ({low:.4f} V)")
    outside = np.flatnonzero(np.abs(v - high) > half)
    if outside.size == 0 or outside[-1] == len(v) - 1:
        raise ValueError("DAC step never settles to half an LSB within the trace")
    settled = t[outside[-1] + 1] - at
    return settled / np.log(abs(high - low) / half)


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

RAMP_CYCLES = 64
RAMP_SPAN = 0.150
STEP_SPAN = 0.100
# Steps are placed at the source from the bench clock's edge. The window spans the clock buffer's
# latency (22 ps at ff to 37 ps at ss) and starts early, since inp lags the source through 27 ohm
# into the pad's 200 fF and a slicer at ff already misses a step that starts 12 ps after the edge.
STEP_OFFSETS = np.arange(-10e-12, 50e-12 + 1e-15, 2e-12)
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


def slicer_deck(corner, mismatch, output, clock_delay=0.0):
    """Four slicers with the lane's mismatch, fed by one bench input and the real clock buffer.

    Each reference is a bench level behind the DAC's own output resistance and decoupling, since
    the DAC map is characterised apart and the offsets are taken against the reference node.
    """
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
        lines += bench_reference(name)
        parameters = mismatch_parameters(mismatch.get(name, {}))
        lines.append(f"Xslicer_{name} inp ref_{name} {CLOCK_OF[name]} {name}_p {name}_n vdd 0 slicer {parameters}")
    saves = ["v(inp)", "v(clk_e)", "v(clk_o)"]
    for name in SLICER_NODES:
        saves += [f"v(ref_{name})", f"v({name}_p)", f"v({name}_n)"]
    lines += [
        "Xdfe ep_p ep_n em_p em_n op_p op_n om_p om_n clk_e clk_eb clk_o clk_ob 0 0 "
        "d_even d_odd d_even_lower d_odd_lower vdd 0 dfe_select",
        "Xload_even d_even vdd_bench 0 bench_load",
        "Xload_odd d_odd vdd_bench 0 bench_load",
        "Xload_even_lower d_even_lower vdd_bench 0 bench_load",
        "Xload_odd_lower d_odd_lower vdd_bench 0 bench_load",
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


# the lane's slicer mismatch

MISMATCH_SEED = 7
MISMATCH_SIGMA = 0.012
IMPOSED_OFFSET = 0.025


def slicer_parameters():
    text = spice.circuit("slicer").read_text()
    header = text[text.index(".subckt slicer"):]
    header = header[:header.index("\nN")]
    names = sorted(set(re.findall(r"(dvt_\w+)=", header)))
    if "dvt_input" not in names:
        raise spice.SimulationError("slicer has no dvt_input parameter")
    return names


def slicer_mismatch(seed=MISMATCH_SEED):
    """Fixed-seed delvtrand on every slicer device, and 25 mV more on the even + input device."""
    names = slicer_parameters()
    generator = np.random.default_rng(seed)
    mismatch = {slicer: {name: float(generator.normal(0.0, MISMATCH_SIGMA)) for name in names}
                for slicer in SLICER_NODES}
    mismatch["ep"]["dvt_input"] += IMPOSED_OFFSET
    return mismatch


# every deck of a corner together

EDGE_SPU = 125
EDGE_UI = 48
# no response crosses the channel within 4 UI of its launch
EDGE_LEAD_UI = 4
VICTIM_FREE_UI = 16
AGGRESSOR_FREE_UI = 10
TAIL_TAUS = (2.0, 6.0, 20.0)
EDGE_IDLE_BITS = 4
EDGE_BITS = 112
EDGE_TAIL_UI = 12
# puts clk_e of the edge deck about where delay code 64 puts it at typical
EDGE_CLOCK_RISE = 55e-12
PIN_CODE = 64
# the WCK receiver starts from mid-level, and 20 cycles bring clk_e within 0.05 ps of where it stays
PIN_STOP = 2.5e-9
WCK_CODE_STEP = 8


def zq_codes(calibrated):
    """The lane's driver leg codes (NRZ split), termination and slew codes from a ZQ result."""
    return dict(zpd=ternary.leg_code(calibrated.zpd_units, ternary.PULL_DOWN),
                zpu=ternary.leg_code(calibrated.zpu_units, ternary.PULL_UP),
                ztt=calibrated.ztt,
                slew=training.slew_setting(calibrated.slew_units))


def edge_stimulus(mismatch):
    """Victim and neighbours on PRBS of three different lengths, which no shift makes alike.

    The victim's seed is one that gives each of its four edges 15 or 16 times in the stretch.
    """
    def line(order, seed):
        bits = prbs(order, EDGE_BITS - EDGE_IDLE_BITS, seed=seed)
        return np.concatenate([np.ones(EDGE_IDLE_BITS, dtype=np.int8), bits])

    return Stimulus(victim=line(9, 97), aggressors=(line(11, 0x0F3), line(15, 0x5A1)), bits=EDGE_BITS,
                    mismatch=mismatch)


def wck_codes():
    return sorted(set(range(0, DELAY_CODES, WCK_CODE_STEP)) | {DELAY_CODES - 1})


def solve_edges(wave, stimulus, timing):
    """The edge deck's v(inp) on the model's grid from bit 0's launch, solved for every edge."""
    count = (stimulus.bits + EDGE_TAIL_UI) * EDGE_SPU
    times = timing.launch(0) + np.arange(count) * UI / EDGE_SPU
    v = measure.sample(wave["time"], wave["v(inp)"], times)

    def held(bits):
        return np.concatenate([bits, np.full(EDGE_TAIL_UI, bits[-1], dtype=np.int8)])

    return mer.extract_edges(v, held(stimulus.victim), [held(bits) for bits in stimulus.aggressors], EDGE_SPU, 0,
                             VICTIM_FREE_UI, AGGRESSOR_FREE_UI, EDGE_UI, TAIL_TAUS, EDGE_LEAD_UI)


def settled_edge(t, v, level):
    """The last rising crossing of a clock, which has had the whole run to settle."""
    edges = measure.crossings(t, v, level, "rise")
    if len(edges) < 4:
        raise ValueError(f"{len(edges)} clock edges, too few to have settled")
    return float(edges[-1])


def absolute_instants(arrivals, pin_e, pin_o, delays, launch):
    """Sampling instants of every code from bit 0's launch, pinned at PIN_CODE, without wrapping.

    arrivals are the sweep's clk_e and clk_o arrivals at every code (from the WCK pins), pin_e and
    pin_o the absolute clk_e and clk_o edges at PIN_CODE, delays the four slicers' sampling delays.
    """
    even = arrivals["clk_e"] - arrivals["clk_e"][PIN_CODE] + pin_e + 0.5 * (delays[0] + delays[1]) - launch
    odd = arrivals["clk_o"] - arrivals["clk_o"][PIN_CODE] + pin_o + 0.5 * (delays[2] + delays[3]) - launch
    even = even - np.floor(even[0] / (2 * UI)) * 2 * UI
    gap = np.mod(odd - even, 2 * UI)
    return even, even + gap


def interpolated_arrivals(arrivals):
    """clk_e and clk_o arrivals of all codes from the measured ones; both must rise with the code."""
    codes = np.asarray(arrivals.codes)
    result = {}
    for name, values in (("clk_e", arrivals.clk_e_rise), ("clk_o", arrivals.clk_o_rise)):
        values = np.asarray(values, dtype=float)
        if codes[0] != 0 or codes[-1] != DELAY_CODES - 1 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} arrivals missing at some measured code")
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} arrivals do not rise with the delay code")
        result[name] = np.interp(np.arange(DELAY_CODES), codes, values)
    return result


def characterise(corner, folder, mismatch=None, tables=None, nrz_edges=True):
    """Every characterisation deck of one corner, four at a time, gathered into a Characterisation.

    tables are the corner's ZQ replica tables where the caller has them already. With nrz_edges
    False the NRZ edge deck is not run, and the record holds no victim or neighbour edges.
    """
    folder = Path(folder)
    mismatch = slicer_mismatch() if mismatch is None else mismatch
    timing = Timing()

    # ZQ first, because the edges belong to the driver and termination codes that it finds
    if tables is None:
        tables = zq.replica_tables(corner, folder / "zq")
    calibrated = training.zq_calibrate(training.table_compare(tables))
    codes = Codes(threshold=(32, 32, 32, 32), delay=PIN_CODE, **zq_codes(calibrated))
    stimulus = edge_stimulus(mismatch)
    edge_stop = timing.launch(stimulus.bits + EDGE_TAIL_UI) + 2 * UI
    clocks = ["v(clk_e)", "v(clk_o)"]
    jobs = {
        "slicers": (slicer_deck(corner, mismatch, "slicers.txt"), folder / "slicers", "slicers", ["slicers.txt"]),
        "dac": (dac_map_deck(corner), folder / "dac", "dac", ["dac_step.txt"]),
        "pin": (clock_pin_deck(corner, mismatch, codes, timing, PIN_STOP, clocks, "pin.txt"), folder / "pin", "pin",
                ["pin.txt"]),
    }
    if nrz_edges:
        jobs["edges"] = (edge_deck(corner, stimulus, codes, timing, edge_stop, ["v(inp)"] + clocks, "edges.txt",
                                   EDGE_CLOCK_RISE), folder / "edges", "edges", ["edges.txt"])
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = {name: pool.submit(spice.run, *job) for name, job in jobs.items()}
        logs = {name: runs[name].result() for name in ("dac", "pin")}
        sweep = pool.submit(wck.sweep, corner, folder / "delay", 1, wck_codes())
        for run in runs.values():
            run.result()
        arrivals = sweep.result()
    cpu = {name: seconds for name, seconds in spice.CPU_SECONDS.items() if Path(name).is_relative_to(folder)}

    # slicers and DAC
    slicers = analyse_slicers(waveform.read_wrdata(folder / "slicers" / "slicers.txt"), corner)
    offsets = np.array([slicers[name]["offset"] for name in SLICER_NODES])
    delays = np.array([slicers[name]["sampling_delay"] for name in SLICER_NODES])
    dac_map = parse_dac_map(Path(logs["dac"]).read_text())
    step = waveform.read_wrdata(folder / "dac" / "dac_step.txt")
    tau = dac_settle_tau(step["time"], step["v(ref)"], dac_map)

    # edges
    victim = aggressors = None
    if nrz_edges:
        victim, aggressors = solve_edges(waveform.read_wrdata(folder / "edges" / "edges.txt"), stimulus, timing)

    # sampling instants
    pin = waveform.read_wrdata(folder / "pin" / "pin.txt")
    pin_e = settled_edge(pin["time"], pin["v(clk_e)"], corner["vdd"] / 2)
    pin_o = settled_edge(pin["time"], pin["v(clk_o)"], corner["vdd"] / 2)
    measured = interpolated_arrivals(arrivals)
    even, odd = absolute_instants(measured, pin_e, pin_o, delays, timing.launch(0))
    # A new code holds once the first WCK edge launched with it settled has crossed the longest path
    settle = arrivals.settle_cycles * 2 * UI + float(measured["clk_e"].max())

    return Characterisation(
        corner=corner["corner"], vdd=corner["vdd"], vddq=corner["vddq"], ui=UI, spu=EDGE_SPU, victim=victim,
        aggressors=aggressors, offsets=offsets, sampling_delay=delays, dac_map=dac_map, dac_settle_tau=tau,
        even_instant=even, odd_instant=odd, delay_settle=settle, source=f"characterise() at {corner['corner']}",
        extra={"cpu_seconds": {Path(name).name: seconds for name, seconds in cpu.items()},
               "wck_codes": wck_codes(), "pin_clk_e": pin_e, "pin_clk_o": pin_o,
               "slicer_references": [slicers[name]["reference"] for name in SLICER_NODES],
               "zq_units": {"pull_up": calibrated.zpu_units, "termination": calibrated.ztt,
                            "pull_down": calibrated.zpd_units, "slew": calibrated.slew_units},
               "codes": {"zpd": codes.zpd, "zpu": codes.zpu, "ztt": codes.ztt, "slew": codes.slew}},
        zq=tables)
