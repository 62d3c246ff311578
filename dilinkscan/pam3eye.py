"""The PAM3 model's eyes at an estimated 1e-12, with noise, jitter and crosstalk."""

import argparse
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dilinkscan import model, pam3mer, plots, statistics, ternary, training
from dilinkscan.characterise import Characterisation
from dilinkscan.plant import Pam3Plant
from dilinkscan.plots import plt
from dilinkscan.prbs import prbs

NOISE = model.NOISE
JITTER = model.JITTER
TIME_STEP = model.TIME_STEP
SYMBOLS = 1 << 19
CHUNK_SYMBOLS = 4096
SEED = 20270115
# slicer s of mer.SLICERS (e+ e- o+ o-) decides eye s % 2 at phase s // 2
EYES = ("upper", "lower")
PHASES = ("even", "odd")
SLICER_NAMES = tuple(f"{eye} eye, {phase} phase" for phase in PHASES for eye in EYES)
# symbols above and below each eye's threshold
EYE_CLASSES = ((ternary.HIGH, ternary.MID), (ternary.MID, ternary.LOW))


# symbols

def coded_line(count, seed):
    """`count` symbols of 3b2s of PRBS31 from `seed`."""
    return ternary.encode(prbs(31, 3 * -(-count // 2), seed=int(seed)))[:count]


def line_symbols(count, seed=SEED):
    """The victim's symbols and each neighbour's, from fixed seeds."""
    seeds = np.random.default_rng(seed).integers(1, 1 << 31, 1 + pam3mer.NEIGHBOURS)
    return coded_line(count, seeds[0]), [coded_line(count, s) for s in seeds[1:]]


# sampling

def pulse_peak(section, ui):
    """Launch to the peak of a lone high among mid symbols, in seconds."""
    run = section.length // section.spu + 2
    symbols = np.full(2 * run, ternary.MID, dtype=np.int8)
    symbols[run] = ternary.HIGH
    wave = pam3mer.pam3_superpose(section, symbols, None, 0, len(symbols) * section.spu, quantised=True)
    return float(np.argmax(wave[run * section.spu:])) / section.spu * ui


def sampling_plan(record, delay_code, offsets):
    if not 0 <= delay_code < len(record.even_instant):
        raise ValueError(f"delay code {delay_code} is not one of the characterised codes")
    return model.sampling_plan(record, delay_code, offsets, pulse_peak(record.pam3, record.ui))


def sampled_values(section, plan, ui, victim, neighbours, chunk=CHUNK_SYMBOLS):
    """Yield (slicer, symbols, values alone, values with the neighbours) for chunks of decided symbols.

    values[m, r] is the slicer's input for symbol m at scanned instant r, in whole quanta
    (statistics.QUANTUM): the quantised superposition read between its two nearest samples, the
    step between them taken to the nearest quantum. Each chunk is superposed with a lead of the
    edges' length ahead of it, over which the lines settle from their first symbol.
    """
    spu = section.spu
    lead = section.length // spu + 4
    delays = np.stack([plan.delay(s) for s in range(statistics.SLICER_COUNT)]) / ui
    after = int(np.ceil(delays.max())) + 2
    if delays.min() < 0:
        raise ValueError("a slicer samples before its symbol's launch")
    low, high = lead, len(victim) - after
    if high <= low:
        raise ValueError(f"{len(victim)} symbols are too few for edges of {section.length // spu} UI")

    # one sample offset and one fraction an instant, the same for every symbol
    at = delays * spu
    offset = np.floor(at).astype(np.int64)
    fraction = at - offset

    def read(wave, index, s):
        return wave[index] + np.rint(fraction[s] * (wave[index + 1] - wave[index])).astype(np.int64)

    for first in range(low, high, chunk):
        last = min(first + chunk, high)
        window = slice(first - lead, last + after)
        count = (window.stop - window.start) * spu
        alone = pam3mer.pam3_superpose(section, victim[window], None, 0, count, quantised=True)
        switching = pam3mer.pam3_superpose(section, victim[window], [line[window] for line in neighbours], 0, count,
                                           quantised=True)
        decided = np.arange(first, last)
        phase = (decided - plan.first_bit[0]) % 2
        for s in range(statistics.SLICER_COUNT):
            rows = decided[phase == s // 2]
            index = (rows - window.start)[:, None] * spu + offset[s][None, :]
            yield s, victim[rows], read(alone, index, s), read(switching, index, s)


# histograms

def eye_rows(slicer, symbols):
    """Which symbols a slicer's eye separates, and which of them lie above its threshold."""
    above, below = EYE_CLASSES[slicer % 2]
    return (symbols == above) | (symbols == below), symbols == above


def check_histograms(histograms):
    """Counts that an eye can be read from: whole, non-negative, and both classes of every slicer
    sampled equally at every instant."""
    counts = np.asarray(histograms.counts)
    shape = (histograms.instants, statistics.SLICER_COUNT, 2, histograms.grid.bins)
    if counts.shape != shape:
        raise ValueError(f"histogram counts of shape {counts.shape}, not {shape}")
    if not np.issubdtype(counts.dtype, np.integer) or np.any(counts < 0):
        raise ValueError("histogram counts are not whole non-negative numbers")
    totals = counts.sum(axis=-1)
    if np.any(totals == 0):
        slicer, level = np.argwhere(totals == 0)[0][1:]
        raise ValueError(f"no {'upper' if level else 'lower'} symbols at the {SLICER_NAMES[slicer]}")
    if np.any(totals != totals[:1]):
        raise ValueError("the instants of a slicer hold unequal counts")


def pam3_histograms(section, plan, ui, grid, victim, neighbours):
    """Histograms of every scanned instant with the neighbours switching, and with them quiet."""
    switching = statistics.Histograms(grid, plan.instants)
    quiet = statistics.Histograms(grid, plan.instants)
    for slicer, symbols, alone, shared in sampled_values(section, plan, ui, victim, neighbours):
        rows, above = eye_rows(slicer, symbols)
        if not rows.any():
            continue
        switching.add(shared[rows], slicer, above[rows])
        quiet.add(alone[rows], slicer, above[rows])
    return switching, quiet


@dataclass
class Sampled:
    """Both sets of histograms at one set of codes, over instants step apart and centred on the trained one."""

    switching: statistics.Histograms
    quiet: statistics.Histograms
    thresholds: np.ndarray
    codes: tuple
    offsets: np.ndarray
    step: float
    ui: float

    @property
    def centre(self):
        return len(self.offsets) // 2


def sample(record, codes, symbols=SYMBOLS, step=TIME_STEP, jitter=JITTER, seed=SEED):
    """Histograms at codes ((e+ e- o+ o- threshold codes), delay code), scanned wide enough for `jitter`."""
    section = getattr(record, "pam3", None)
    if not isinstance(section, pam3mer.Pam3Edges):
        raise ValueError("the characterisation holds no PAM3 section")
    threshold_codes, delay_code = codes
    if len(threshold_codes) != statistics.SLICER_COUNT or not all(0 <= code < len(record.dac_map)
                                                                  for code in threshold_codes):
        raise ValueError(f"threshold codes {threshold_codes} are not four DAC codes")
    offsets = model.scan_offsets(record.ui, step, jitter=jitter)
    plan = sampling_plan(record, delay_code, offsets)
    thresholds = np.asarray(record.dac_map)[list(threshold_codes)] + np.asarray(record.offsets)
    victim, neighbours = line_symbols(symbols, seed)
    switching, quiet = pam3_histograms(section, plan, record.ui, model.grid_for(record), victim, neighbours)
    return Sampled(switching=switching.cropped(model.TAIL_MARGIN), quiet=quiet.cropped(model.TAIL_MARGIN),
                   thresholds=thresholds, codes=(tuple(int(c) for c in threshold_codes), int(delay_code)),
                   offsets=offsets, step=step, ui=record.ui)


# the eye

def worst(values, largest=False):
    """Index of the smallest value (the largest with `largest`), the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{values} are not finite figures to pick from")
    return int(np.argmax(values) if largest else np.argmin(values))


@dataclass
class Pam3Eye:
    """Per slicer (e+ e- o+ o-): heights in V and widths in s at an estimated 1e-12, and the bathtub."""

    heights: np.ndarray
    quiet_heights: np.ndarray
    widths: np.ndarray
    quiet_widths: np.ndarray
    noiseless_height: float
    noiseless_widths: np.ndarray
    quiet_noiseless_height: float
    ui: float
    thresholds: np.ndarray
    codes: tuple
    samples: int
    noise: float
    jitter: float
    instants: np.ndarray = field(repr=False, default=None)
    bathtub: np.ndarray = field(repr=False, default=None)

    @property
    def penalties(self):
        return self.quiet_heights - self.heights

    @property
    def narrowest(self):
        return worst(self.widths)

    @property
    def lowest(self):
        return worst(self.heights)

    @property
    def most_penalised(self):
        return worst(self.penalties, largest=True)

    @property
    def width_ui(self):
        return float(self.widths[self.narrowest] / self.ui)

    @property
    def height(self):
        return float(self.heights[self.lowest])

    @property
    def penalty(self):
        return float(self.penalties[self.most_penalised])


def eye_from_histograms(histograms, thresholds, step, centre, noise, jitter):
    """Heights, widths and bathtub of the four slicers, as model.slicer_eyes reads them."""
    check_histograms(histograms)
    return model.slicer_eyes(histograms, thresholds, step, centre, noise, jitter)


def read_eye(sampled, noise=NOISE, jitter=JITTER):
    """The eye of sampled histograms with Gaussian input noise and WCK jitter of these rms values."""
    reach = len(statistics.jitter_weights(sampled.step, jitter)) // 2
    if reach > (len(sampled.offsets) - 1) // 2 - int(np.ceil(model.SCAN_UI * sampled.ui / sampled.step)):
        raise ValueError(f"jitter of {jitter * 1e12:.2f} ps rms reaches past the instants scanned")
    heights, widths, bathtub = eye_from_histograms(sampled.switching, sampled.thresholds, sampled.step,
                                                   sampled.centre, noise, jitter)
    quiet_heights, quiet_widths, _ = eye_from_histograms(sampled.quiet, sampled.thresholds, sampled.step,
                                                         sampled.centre, noise, jitter)
    clean_height, clean_widths = model.noiseless(sampled.switching, sampled.thresholds, sampled.step, sampled.centre)
    quiet_clean_height, _ = model.noiseless(sampled.quiet, sampled.thresholds, sampled.step, sampled.centre)
    return Pam3Eye(heights=heights, quiet_heights=quiet_heights, widths=widths, quiet_widths=quiet_widths,
                   noiseless_height=clean_height, noiseless_widths=clean_widths,
                   quiet_noiseless_height=quiet_clean_height, ui=sampled.ui,
                   thresholds=sampled.thresholds, codes=sampled.codes,
                   samples=int(sampled.switching.counts[0].sum(axis=(1, 2)).min()), noise=noise, jitter=jitter,
                   instants=sampled.offsets[reach:len(sampled.offsets) - reach], bathtub=bathtub)


def estimate(record, codes, symbols=SYMBOLS, step=TIME_STEP, noise=NOISE, jitter=JITTER, seed=SEED):
    """The PAM3 eye of a record with a pam3 section at codes ((e+ e- o+ o- threshold codes), delay code)."""
    return read_eye(sample(record, codes, symbols, step, jitter, seed), noise, jitter)


def budget(sampled):
    """Worse width (UI) and height (V) without noise or jitter, with each alone, with both, and with both and
    the neighbours quiet."""
    rows = []
    for name, noise, jitter in (("tails alone", 0.0, 0.0), ("noise", NOISE, 0.0), ("jitter", 0.0, JITTER),
                                ("noise and jitter", NOISE, JITTER)):
        found = read_eye(sampled, noise, jitter)
        rows.append((name, found.width_ui, found.height))
    rows.append(("noise and jitter, neighbours quiet", float(found.quiet_widths.min() / found.ui),
                 float(found.quiet_heights.min())))
    return rows


def step_settling(section, spans=(4, 12, 24)):
    """Share of each step between long runs (low to high, mid to high, low to mid) reached `spans` UI
    after its 50 % point, by step."""
    length = section.length // section.spu
    if max(spans) >= length:
        raise ValueError(f"spans {spans} reach past the edges' {length} UI")
    shares = {}
    for before, after in ((ternary.LOW, ternary.HIGH), (ternary.MID, ternary.HIGH), (ternary.LOW, ternary.MID)):
        symbols = np.array([before] * 4 + [after] * (length + 4), dtype=np.int8)
        wave = pam3mer.pam3_superpose(section, symbols, None, 0, len(symbols) * section.spu)[4 * section.spu:]
        share = (wave - section.settled_level(before)) / (section.settled_level(after) - section.settled_level(before))
        half = int(np.argmax(share >= 0.5))
        shares[before, after] = [float(share[half + span * section.spu]) for span in spans]
    return shares


# figures

def report(eye):
    """Figure lines; every rate is an estimate and says its noise and jitter."""
    assumed = (f"# estimate at 1e-12 with {eye.noise * 1e3:.0f} mV rms input noise and {eye.jitter * 1e12:.0f} ps "
               f"rms WCK jitter, at the trained codes (delay {eye.codes[1]}, thresholds "
               f"{' '.join(str(c) for c in eye.codes[0])})")
    print(f"{assumed}, worse eye and phase ({SLICER_NAMES[eye.narrowest]}); widths at the trained thresholds: "
          + ", ".join(f"{name} {width / eye.ui:.3f}" for name, width in zip(SLICER_NAMES, eye.widths)) + " UI")
    print(f"eye_width_ui = {eye.width_ui:.4f}")
    print(f"{assumed}, worse eye and phase ({SLICER_NAMES[eye.lowest]}): "
          + ", ".join(f"{name} {height * 1e3:.1f}" for name, height in zip(SLICER_NAMES, eye.heights)) + " mV")
    print(f"estimate_eye_height_mv = {eye.height * 1e3:.2f}")
    worse = eye.most_penalised
    print(f"{assumed}, eye height with the neighbours quiet less with them switching, the victim's symbols held, "
          f"worse eye and phase ({SLICER_NAMES[worse]}: {eye.quiet_heights[worse] * 1e3:.1f} against "
          f"{eye.heights[worse] * 1e3:.1f} mV)")
    print(f"crosstalk_penalty_mv = {eye.penalty * 1e3:.2f}")
    print(f"# with the neighbours quiet the worse width is {eye.quiet_widths.min() / eye.ui:.3f} UI")
    print(f"# sampled eye, no noise, jitter or tail fit: height {eye.noiseless_height * 1e3:.1f} mV "
          f"({eye.quiet_noiseless_height * 1e3:.1f} mV with the neighbours quiet), width "
          f"{eye.noiseless_widths.min() / eye.ui:.3f} UI; at least {eye.samples} symbols a slicer on its two levels")


def bathtub_plot(eye, title, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    instants = eye.instants / eye.ui
    for s, name in enumerate(SLICER_NAMES):
        ratio = np.clip(eye.bathtub[:, s], 1e-30, 1.0)
        axes.plot(instants, np.log10(ratio), linewidth=1.0, label=name,
                  linestyle="-" if s % 2 == 0 else "--")
    axes.axhline(np.log10(statistics.TARGET), color="grey", linewidth=0.6, linestyle=":")
    axes.set_ylim(-30, 0)
    axes.set_xlabel("sampling instant from the trained one (UI)")
    axes.set_ylabel("log10 error ratio, estimate")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    plots.save_small(figure, path)


def plot_title(eye, corner):
    return (f"PAM3 model at {corner}: bathtubs with {eye.noise * 1e3:.0f} mV rms noise and "
            f"{eye.jitter * 1e12:.0f} ps rms jitter")


def reference_codes(record):
    """Codes from dq_logic's training rule on the PAM3 plant, or None where it ends FAILED."""
    result = training.train(Pam3Plant(record), training.Settings(zq_bypass=False), pam3=True)
    if result.state != "READY":
        return None
    return tuple(int(code) for code in result.thr_codes), int(result.dly_code)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PAM3 eye width, height and crosstalk penalty at an estimated "
                                                 "1e-12 from a characterisation with a pam3 section")
    parser.add_argument("record", type=Path, help="a characterisation, for example tests/cases/pam3_plant_tt.json")
    parser.add_argument("--plot", type=Path, help="write the bathtub PNG here")
    parser.add_argument("--symbols", type=int, default=SYMBOLS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--budget", action="store_true",
                        help="also print the eye without noise or jitter, with each alone, and with the "
                             "neighbours quiet")
    arguments = parser.parse_args(argv)
    record = Characterisation.from_json(arguments.record)
    if record.pam3 is None:
        raise SystemExit(f"{arguments.record} holds no pam3 section")
    codes = reference_codes(record)
    if codes is None:
        raise SystemExit(f"training on the PAM3 plant of {arguments.record} did not reach READY")

    usage = resource.getrusage(resource.RUSAGE_SELF)
    started = usage.ru_utime + usage.ru_stime
    sampled = sample(record, codes, symbols=arguments.symbols, seed=arguments.seed)
    eye = read_eye(sampled)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"# {arguments.record} at {record.corner}, codes from the training rule on the PAM3 plant, "
          f"{arguments.symbols} symbols a line from seed {arguments.seed}")
    report(eye)
    print(f"# estimate CPU time {usage.ru_utime + usage.ru_stime - started:.1f} s")
    if arguments.budget:
        for name, width, height in budget(sampled):
            print(f"# {name}: width {width:.3f} UI, height {height * 1e3:.1f} mV, worse eye and phase")
        levels = ", ".join(f"{record.pam3.settled_level(symbol) * 1e3:.1f}" for symbol in pam3mer.SYMBOLS)
        print(f"# settled levels {levels} mV; share of a step between long runs reached 4, 12 and 24 UI after "
              "its 50 % point: " + "; ".join(f"{before} to {after} " + " ".join(f"{share:.3f}" for share in shares)
                                            for (before, after), shares in step_settling(record.pam3).items()))
    if arguments.plot:
        bathtub_plot(eye, plot_title(eye, record.corner), arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
