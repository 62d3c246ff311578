"""Slicer residual-offset bench: slicers and threshold DACs over fixed mismatch seeds, trained on a DC eye."""

import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dilinkscan import measure, spice, training, waveform
from dilinkscan.characterise import IMPOSED_OFFSET, MISMATCH_SIGMA
from dilinkscan.lanedeck import EDGE, UI, clock_source, pwl

SEEDS = tuple(range(1, 9))

PERIOD = 2 * UI
CLOCK_RISE = 40e-12
# Decisions are read 12 ps before the clock falls, and a slicer still unresolved there counts as wrong
READ_DELAY = 0.4 * PERIOD
UNDECIDED = -1

# line and termination in parallel, as the characterisation's slicer deck sees the pad
SOURCE_RESISTANCE = 27
EYE_HEIGHT = 0.100
EYE_DECISIONS = 6
TRIP_DECISIONS = 3
TRIP_SPAN = 0.075
TRIP_STEPS = 10

# The reference sits behind about 62 kohm and 20 fF. Five time constants take its mean within 1 %
# of where the kickback leaves it, and the last eight clock cycles are measured.
REFERENCE_TAU = 62e3 * 20e-15
MOTION_TAUS = 5
MOTION_WINDOW = 8

SUPPLY_LIMIT = 100e-6


class MeasurementError(RuntimeError):
    pass


# mismatch

def subckt_lines(netlist_text, name):
    """The lines of one subcircuit, continuation lines joined, from .subckt to .ends."""
    joined = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    for start, line in enumerate(joined):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            for stop in range(start + 1, len(joined)):
                if joined[stop].lower().startswith(".ends"):
                    return joined[start:stop + 1]
            raise MeasurementError(f"subcircuit {name} has no .ends")
    raise MeasurementError(f"no subcircuit {name} in the netlist")


def subckt_parameters(lines):
    return sorted(set(re.findall(r"(\w+)\s*=", lines[0])))


def subckt_transistors(lines):
    return [line.split()[0].lower() for line in lines[1:] if line[:1] in "Nn"]


@dataclass
class Mismatch:
    seed: int
    slicer: dict
    dac: dict


def seed_mismatch(seed, slicer_parameters, dac_transistors):
    """12 mV sigma of delvtrand on every slicer and DAC device, and 25 mV more on the slicer's input device."""
    if "dvt_input" not in slicer_parameters:
        raise MeasurementError("slicer has no dvt_input parameter")
    generator = np.random.default_rng(seed)
    slicer = {name: float(generator.normal(0.0, MISMATCH_SIGMA)) for name in slicer_parameters}
    slicer["dvt_input"] += IMPOSED_OFFSET
    dac = {name: float(generator.normal(0.0, MISMATCH_SIGMA)) for name in dac_transistors}
    return Mismatch(seed, slicer, dac)


# decks

def code_levels(code, vdd):
    if not 0 <= code < training.THRESHOLD_CODES:
        raise ValueError(f"threshold code {code} outside 0 to {training.THRESHOLD_CODES - 1}")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(6)]


def eye_middle(corner):
    return 0.7 * corner["vddq"]


def eye_levels(corner):
    middle = eye_middle(corner)
    return middle - EYE_HEIGHT / 2, middle + EYE_HEIGHT / 2


def expected_eye(count):
    """The DC eye's bits at successive sampling edges, high first."""
    return (np.arange(count) % 2 == 0).astype(int)


def eye_source(name, corner, decisions):
    """The DC eye, changing level half a period after each sampling edge."""
    low, high = eye_levels(corner)
    times = [0.0] + [CLOCK_RISE + (index - 0.5) * PERIOD for index in range(1, decisions)]
    levels = [f"{high if bit else low:.6f}" for bit in expected_eye(decisions)]
    return f"V{name} {name}_src 0 PWL(\n{pwl(times, levels, EDGE)})"


def stop_time(decisions):
    return CLOCK_RISE + (decisions - 1) * PERIOD + READ_DELAY + 10e-12


def bench_deck(corner, mismatches, title, input_source):
    """Every seed's own DAC, slicer, pad, input source and clock resistor, with the codes as DC levels."""
    lines = [
        f"slicer residual {title} at {corner['corner']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "Vdd vdd 0 {vdd}",
    ]
    # Each seed has its own VDDQ source, so that a false operating point shows in its current
    for mismatch in mismatches:
        seed = mismatch.seed
        parameters = " ".join(f"{name}={value:.6g}" for name, value in sorted(mismatch.slicer.items()))
        codes = " ".join(f"code_{seed}_{bit}" for bit in range(6))
        lines += [
            f"* seed {seed}",
            f"Vddq_{seed} vddq_{seed} 0 {{vddq}}",
            *(f"Vcode_{seed}_{bit} code_{seed}_{bit} 0 0" for bit in range(6)),
            f"Xdac_{seed} {codes} ref_{seed} vddq_{seed} vdd 0 threshold_dac",
            *clock_source(f"clk_{seed}", PERIOD, CLOCK_RISE),
            input_source(f"in_{seed}"),
            f"Rin_{seed} in_{seed}_src inp_{seed} {SOURCE_RESISTANCE}",
            f"Xpad_{seed} inp_{seed} 0 pad",
            f"Xslicer_{seed} inp_{seed} ref_{seed} clk_{seed} out_p_{seed} out_n_{seed} vdd 0 slicer {parameters}",
        ]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "* Straight to gmin stepping: plain Newton can settle on a false point with these models",
              "option noopiter"]
    for mismatch in mismatches:
        for device, value in sorted(mismatch.dac.items()):
            lines.append(f"alter {device[0]}.xdac_{mismatch.seed}.{device} delvtrand={value:.6g}")
    return lines


def saved_vectors(seeds):
    vectors = []
    for seed in seeds:
        vectors += [f"v(clk_{seed})", f"v(out_p_{seed})", f"v(out_n_{seed})", f"v(ref_{seed})", f"v(inp_{seed})",
                    f"i(vddq_{seed})"]
    return vectors


def point_lines(seeds, codes, vdd, stop, output, levels=None):
    """One evaluation: each seed's code (and DC input level), then a transient from its operating point."""
    lines = []
    for seed, code in zip(seeds, codes):
        for bit, level in enumerate(code_levels(code, vdd)):
            lines.append(f"alter vcode_{seed}_{bit} dc={level}")
    if levels is not None:
        for seed, level in zip(seeds, levels):
            lines.append(f"alter vin_{seed} dc={level:.6f}")
    lines += [f"tran 0.5p {stop * 1e12:.3f}p 0 1p", f"wrdata {output} {' '.join(saved_vectors(seeds))}",
              "destroy all"]
    return lines


# reading a point

@dataclass
class Point:
    """What one seed did in one transient: its decisions, and its reference and VDDQ current at the operating point."""
    decisions: np.ndarray
    reference: float
    supply: float


def read_wave(path):
    """A wrdata file; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no simulation output {path}")
    try:
        return waveform.read_wrdata(path)
    except ValueError as error:
        raise MeasurementError(str(error)) from None


def read_decisions(t, clock, out_p, out_n, vdd, count):
    """1 or 0 at each of the first count sampling edges, UNDECIDED where the outputs are within 10 % of their swing."""
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    if len(edges) < count:
        raise MeasurementError(f"{len(edges)} clock edges where {count} decisions are wanted")
    times = edges[:count] + READ_DELAY
    difference = measure.sample(t, np.asarray(out_p) - np.asarray(out_n), times)
    decisions = np.where(difference > 0, 1, 0)
    decisions[np.abs(difference) < measure.UNDECIDED_FRACTION * 2 * vdd] = UNDECIDED
    return decisions


def seed_points(wave, seeds, vdd, count):
    """Each seed's Point from one transient."""
    points = {}
    for seed in seeds:
        columns = [f"v(clk_{seed})", f"v(out_p_{seed})", f"v(out_n_{seed})", f"v(ref_{seed})", f"i(vddq_{seed})"]
        missing = [column for column in columns if column not in wave]
        if missing:
            raise MeasurementError(f"no column {', '.join(missing)} in the simulation output")
        decisions = read_decisions(wave["time"], *(wave[column] for column in columns[:3]), vdd, count)
        points[seed] = Point(decisions, float(wave[columns[3]][0]), float(abs(wave[columns[4]][0])))
        if points[seed].supply > SUPPLY_LIMIT:
            raise MeasurementError(f"seed {seed}: VDDQ current {points[seed].supply:.3g} A at the operating point, "
                                   "a false operating point")
    return points


def code_closed(decisions, expected):
    """A code is closed when any decision is wrong or unresolved."""
    decisions = np.asarray(decisions)
    expected = np.asarray(expected, dtype=int)
    if decisions.shape != expected.shape or decisions.size == 0:
        raise MeasurementError(f"{decisions.size} decisions for {expected.size} expected")
    return bool(np.any(decisions != expected))


def above_trip(decisions):
    """The input is above the trip point when more than half of its decisions are 1."""
    decisions = np.asarray(decisions)
    if decisions.size == 0:
        raise MeasurementError("no decisions")
    if not np.all(np.isin(decisions, (0, 1, UNDECIDED))):
        raise MeasurementError("decisions other than 0, 1 and undecided")
    return bool(2 * np.count_nonzero(decisions == 1) > decisions.size)


# training

class Missing(Exception):
    def __init__(self, code):
        super().__init__(code)
        self.code = code


def prefetch(code):
    """Codes to evaluate with a missing one: the whole coarse pass, or the gap between two coarse codes."""
    step = training.COARSE_THRESHOLDS[1]
    if code % step == 0:
        return list(training.COARSE_THRESHOLDS)
    base = code - code % step
    return [base + offset for offset in range(1, step) if base + offset < training.THRESHOLD_CODES]


def train_seeds(seeds, evaluate):
    """training.threshold_search for every seed in step, evaluate({seed: [codes]}) -> {seed: {code: closed}}.

    The rule runs again on what is known until it asks for a code that is not, and every seed's
    missing codes go into one evaluation, so the seeds share their transients. Returns the trained
    codes, the closed flags and the codes that the rule asked for, per seed.
    """
    known = {seed: {} for seed in seeds}
    while True:
        wanted, trained, asked = {}, {}, {}
        for seed in seeds:
            asked[seed] = []

            def closed(code, seed=seed):
                if code not in known[seed]:
                    raise Missing(code)
                asked[seed].append(code)
                return known[seed][code]

            try:
                trained[seed] = training.threshold_search(closed)
            except Missing as miss:
                wanted[seed] = [code for code in prefetch(miss.code) if code not in known[seed]]
        if not wanted:
            return trained, known, asked
        found = evaluate(wanted)
        for seed, codes in wanted.items():
            for code in codes:
                known[seed][code] = bool(found[seed][code])


def schedule(wanted, seeds):
    """Transients that cover every wanted (seed, code), each seed holding its last code when it has fewer."""
    count = max(len(codes) for codes in wanted.values())
    points = []
    for index in range(count):
        codes = []
        for seed in seeds:
            mine = wanted.get(seed) or [training.THRESHOLD_CODES // 2]
            codes.append(mine[min(index, len(mine) - 1)])
        points.append(codes)
    return points


# trip point

def bisect_trips(seeds, centre, evaluate, span=TRIP_SPAN, steps=TRIP_STEPS):
    """Each seed's trip level by bisection, evaluate({seed: [levels]}) -> {seed: [above]}.

    Both ends of centre +- span are tried with the first middle, and a seed that is not below at
    the low end and above at the high end fails. Returns the trips and the bracket's last width.
    """
    low = {seed: centre - span for seed in seeds}
    high = {seed: centre + span for seed in seeds}
    middle = {seed: centre for seed in seeds}
    first = evaluate({seed: [low[seed], high[seed], middle[seed]] for seed in seeds})
    for seed in seeds:
        below_low, above_high = not first[seed][0], first[seed][1]
        if not (below_low and above_high):
            raise MeasurementError(f"seed {seed} does not trip within {centre * 1e3:.1f} +- {span * 1e3:.0f} mV")
    answers = {seed: first[seed][2] for seed in seeds}
    for step in range(steps):
        for seed in seeds:
            if answers[seed]:
                high[seed] = middle[seed]
            else:
                low[seed] = middle[seed]
            middle[seed] = 0.5 * (low[seed] + high[seed])
        if step < steps - 1:
            found = evaluate({seed: [middle[seed]] for seed in seeds})
            answers = {seed: found[seed][0] for seed in seeds}
    return middle, 2 * span / 2 ** steps


# reference motion

@dataclass
class Motion:
    at_edges: float
    between: float
    shift: float
    drift: float


def reference_motion(t, reference, clock, vdd, start, window=MOTION_WINDOW):
    """The reference over the window sampling edges from start: peak-to-peak at the edges and between
    them, the shift of its mean at the edges from the operating point, and that mean's drift since the
    window before."""
    t = np.asarray(t, dtype=float)
    reference = np.asarray(reference, dtype=float)
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    last = edges[edges >= start][:window]
    before = edges[edges < start][-window:]
    if len(last) < window or len(before) < window:
        raise MeasurementError(f"{len(before)} and {len(last)} sampling edges before and after "
                               f"{start * 1e9:.3f} ns, {window} each wanted")
    at_edges = measure.sample(t, reference, last)
    between = reference[(t >= last[0]) & (t <= last[-1])]
    drift = np.mean(at_edges) - np.mean(measure.sample(t, reference, before))
    return Motion(float(np.ptp(at_edges)), float(np.ptp(between)), float(np.mean(at_edges) - reference[0]),
                  float(drift))


def worst(values):
    """(key, value) with the largest magnitude, the first of a tie."""
    if not values:
        raise MeasurementError("no values")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def open_range(code, known):
    """The run of open codes around a trained code, bounded by the nearest evaluated closed codes."""
    closed = sorted(other for other, shut in known.items() if shut)
    below = [other for other, shut in known.items() if not shut and other <= code
             and not any(other < shut_code < code for shut_code in closed)]
    above = [other for other, shut in known.items() if not shut and other >= code
             and not any(code < shut_code < other for shut_code in closed)]
    if not below or not above:
        raise MeasurementError(f"code {code} has no evaluated open code on one side")
    return min(below), max(above)


def lsb(references):
    """DAC step in volts, fitted to the reference at the operating point of every evaluated code."""
    if len(references) < 2:
        raise MeasurementError("fewer than two codes to measure the DAC step")
    codes = np.array(sorted(references), dtype=float)
    values = np.array([references[code] for code in sorted(references)])
    return float(np.polyfit(codes, values, 1)[0])


# the bench

class Bench:
    def __init__(self, corner, folder, seeds=SEEDS):
        self.corner = corner
        self.folder = Path(folder)
        self.seeds = tuple(seeds)
        netlist = Path(corner["netlist"]).read_text()
        slicer_parameters = subckt_parameters(subckt_lines(netlist, "slicer"))
        dac_transistors = subckt_transistors(subckt_lines(netlist, "threshold_dac"))
        if not dac_transistors:
            raise MeasurementError("threshold_dac has no transistors to mismatch")
        self.mismatches = [seed_mismatch(seed, slicer_parameters, dac_transistors) for seed in self.seeds]
        self.references = {seed: {} for seed in self.seeds}
        self.transients = 0
        self.counting = threading.Lock()

    def run_points(self, name, points, decisions, input_source, levels=None):
        """Transients (codes and optional DC levels a seed) in at most two ngspice runs side by side."""
        vdd = self.corner["vdd"]
        stop = stop_time(decisions)
        split = (len(points) + 1) // 2 if len(points) >= 4 else len(points)
        parts = [range(0, split), range(split, len(points))]
        jobs = []
        for part, indices in enumerate(parts):
            if not indices:
                continue
            lines = bench_deck(self.corner, self.mismatches, name, input_source)
            for index in indices:
                lines += point_lines(self.seeds, points[index], vdd, stop, f"point_{index}.txt",
                                     None if levels is None else levels[index])
            lines += [".endc", ".end"]
            jobs.append(("\n".join(lines) + "\n", self.folder / f"{name}_{part}", "slicer",
                         [f"point_{index}.txt" for index in indices]))
        spice.run_parallel(jobs)
        with self.counting:
            self.transients += len(points)

        results = []
        for part, indices in enumerate(parts):
            for index in indices:
                wave = read_wave(self.folder / f"{name}_{part}" / f"point_{index}.txt")
                found = seed_points(wave, self.seeds, vdd, decisions)
                for seed, code in zip(self.seeds, points[index]):
                    self.references[seed][code] = found[seed].reference
                results.append(found)
        return results

    def train(self):
        rounds = []

        def evaluate(wanted):
            points = schedule(wanted, self.seeds)
            results = self.run_points(f"train{len(rounds)}", points, EYE_DECISIONS,
                                      lambda source: eye_source(source, self.corner, EYE_DECISIONS))
            rounds.append(len(points))
            expected = expected_eye(EYE_DECISIONS)
            found = {seed: {} for seed in wanted}
            for codes, result in zip(points, results):
                for seed, code in zip(self.seeds, codes):
                    if seed in wanted:
                        found[seed][code] = code_closed(result[seed].decisions, expected)
            return found

        trained, known, asked = train_seeds(self.seeds, evaluate)
        failed = [str(seed) for seed in self.seeds if trained[seed] is None]
        if failed:
            raise MeasurementError(f"no coarse code open for seed {', '.join(failed)}")
        return trained, known, asked, rounds

    def trips(self, codes):
        centre = eye_middle(self.corner)
        runs = []

        def evaluate(levels):
            count = len(levels[self.seeds[0]])
            points = [[codes[seed] for seed in self.seeds]] * count
            values = [[levels[seed][index] for seed in self.seeds] for index in range(count)]
            results = self.run_points(f"trip{len(runs)}", points, TRIP_DECISIONS,
                                      lambda source: f"V{source} {source}_src 0 {centre:.6f}", values)
            runs.append(count)
            return {seed: [above_trip(result[seed].decisions) for result in results] for seed in self.seeds}

        return bisect_trips(self.seeds, centre, evaluate)

    def motion(self, codes):
        tau = REFERENCE_TAU * self.corner["rscale"] * self.corner["cscale"]
        settle = int(np.ceil(MOTION_TAUS * tau / PERIOD))
        decisions = settle + MOTION_WINDOW
        vdd = self.corner["vdd"]
        lines = bench_deck(self.corner, self.mismatches, "motion",
                           lambda source: eye_source(source, self.corner, decisions))
        lines += point_lines(self.seeds, [codes[seed] for seed in self.seeds], vdd, stop_time(decisions),
                             "motion.txt")
        lines += [".endc", ".end"]
        folder = self.folder / "motion"
        spice.run("\n".join(lines) + "\n", folder, "slicer", ["motion.txt"])
        with self.counting:
            self.transients += 1

        wave = read_wave(folder / "motion.txt")
        expected = expected_eye(decisions)
        motion = {}
        for seed, point in seed_points(wave, self.seeds, vdd, decisions).items():
            if code_closed(point.decisions, expected):
                raise MeasurementError(f"seed {seed} decides wrongly at its trained code {codes[seed]} in the long run")
            start = CLOCK_RISE + settle * PERIOD - PERIOD / 4
            motion[seed] = reference_motion(wave["time"], wave[f"v(ref_{seed})"], wave[f"v(clk_{seed})"], vdd, start)
        return motion, settle


def main():
    corner = spice.corner_environment()
    try:
        bench = Bench(corner, corner["dir"])
        trained, known, asked, rounds = bench.train()
        with ThreadPoolExecutor(max_workers=2) as pool:
            trip_job = pool.submit(bench.trips, trained)
            motion_job = pool.submit(bench.motion, trained)
            trips, resolution = trip_job.result()
            motion, settle = motion_job.result()
        centre = eye_middle(corner)
        residual = {seed: trips[seed] - centre for seed in bench.seeds}
        offset = {seed: trips[seed] - bench.references[seed][trained[seed]] for seed in bench.seeds}
        ranges = {seed: open_range(trained[seed], known[seed]) for seed in bench.seeds}
        end_codes = training.dac_end_codes(ranges.values())
        step = np.mean([lsb(bench.references[seed]) for seed in bench.seeds])
        worst_seed, worst_residual = worst(residual)
        motion_seed, worst_motion = worst({seed: motion[seed].at_edges for seed in bench.seeds})
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        return 1

    low, high = eye_levels(corner)
    evaluated = sum(len(codes) for codes in known.values())
    python = resource.getrusage(resource.RUSAGE_SELF)
    ngspice = sum(spice.CPU_SECONDS.values())
    print(f"# slicer residual at {corner['corner']}: {len(bench.seeds)} seeds (numpy seeds {bench.seeds[0]} to "
          f"{bench.seeds[-1]}), each its own slicer, threshold DAC and pad in every deck, "
          f"{MISMATCH_SIGMA * 1e3:.0f} mV sigma of delvtrand on every device of both and "
          f"{IMPOSED_OFFSET * 1e3:.0f} mV more on the slicer's input device")
    print(f"# DC eye at {low * 1e3:.1f} and {high * 1e3:.1f} mV in turn behind {SOURCE_RESISTANCE} ohm into the "
          f"pad, clock at {1e-9 / PERIOD:.0f} GHz with {EDGE * 1e12:.0f} ps edges behind 50 ohm")
    print(f"# training: training.threshold_search on every seed, each code a transient from the operating point "
          f"with the code applied, {EYE_DECISIONS} decisions (1 and 0 in turn, read {READ_DELAY * 1e12:.0f} ps "
          f"after each clock edge), closed on any wrong or unresolved one; {evaluated} codes evaluated in "
          f"{sum(rounds)} transients ({', '.join(map(str, rounds))} a round)")
    print(f"# trip point: bisection on a DC input from {(centre - TRIP_SPAN) * 1e3:.1f} to "
          f"{(centre + TRIP_SPAN) * 1e3:.1f} mV at the trained code, each point a transient from the operating "
          f"point with {TRIP_DECISIONS} decisions, above the trip when most are 1; resolution "
          f"{resolution * 1e3:.2f} mV")
    print(f"# residual = trip point - DC eye middle ({centre * 1e3:.1f} mV); offset = trip point - v(ref) at "
          f"the trained code, the slicer's imposed and random offset")
    print(f"# quantisation: 1 LSB = {step * 1e3:.2f} mV, and the midpoint of the open range can sit up to "
          f"about 1 LSB from the eye middle")
    print(f"# reference motion: one transient of {settle + MOTION_WINDOW} cycles at the trained codes, v(ref) at "
          f"the last {MOTION_WINDOW} rising clock edges after {settle * PERIOD * 1e9:.2f} ns "
          f"({MOTION_TAUS} time constants)")
    print("# seed  code  open    asked  offset_mv  residual_mv  ref_at_edges_mv  ref_between_mv  ref_shift_mv  "
          "ref_drift_mv")
    for seed in bench.seeds:
        move = motion[seed]
        print(f"# {seed:4d}  {trained[seed]:4d}  {ranges[seed][0]:2d}-{ranges[seed][1]:2d}  {len(asked[seed]):5d}  "
              f"{offset[seed] * 1e3:+9.2f}  {residual[seed] * 1e3:+11.2f}  {move.at_edges * 1e3:15.3f}  "
              f"{move.between * 1e3:14.2f}  {move.shift * 1e3:+12.2f}  {move.drift * 1e3:+12.3f}")
    print(f"# worst residual at seed {worst_seed}, worst reference motion at seed {motion_seed}")
    print(f"# CPU time: ngspice {ngspice:.0f} s in {bench.transients} transients, Python "
          f"{python.ru_utime + python.ru_stime:.0f} s")
    print(f"# DAC ends: the smallest distance in codes from a seed's open range, as the rule's own scan found it "
          f"on transistors, to code 0 or {training.THRESHOLD_CODES - 1}")
    print(f"residual_offset_mv = {abs(worst_residual) * 1e3:.3f}")
    print(f"reference_motion_mv = {worst_motion * 1e3:.3f}")
    print(f"seeds = {len(bench.seeds)}")
    print(f"dac_end_codes = {end_codes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
