"""Reference of dq_logic's training rule, run on a steady-state oracle."""

import numbers
from dataclasses import dataclass, field

import numpy as np

from dilinkscan import ternary
from dilinkscan.prbs import prbs

PERIOD = 254
WORD = 16
THRESHOLD_CODES = 64
DELAY_CODES = 128
COARSE_THRESHOLDS = tuple(range(0, THRESHOLD_CODES, 4))
COARSE_DELAYS = tuple(range(0, DELAY_CODES, 8))
SEED_ATTEMPTS = 4

# Words between the seed words of two attempts beyond the dwell itself: the seed word, three
# words of counting pipeline, the decision and the start of the next point
SEED_OVERHEAD = 6

NORMAL, FORCE_PLUS, FORCE_MINUS, PAM3_MODE = 0, 1, 2, 3

# thr_code order e+ e- o+ o-, each with its dfe_mode, phase and the previous bit it speculates on
SLICERS = ((FORCE_PLUS, 0, 1), (FORCE_MINUS, 0, 0), (FORCE_PLUS, 1, 1), (FORCE_MINUS, 1, 0))

STEPS = ("enable", "zq", "lock", "threshold", "delay", "retrain", "final")

CAUSES = {
    0: "none",
    1: "enable_timeout",
    2: "zq_timeout",
    3: "lock_timeout",
    4: "lock_no_point",
    5: "lock_no_seed",
    6: "threshold_timeout",
    7: "threshold_closed",
    8: "delay_timeout",
    9: "delay_no_run",
    10: "retrain_timeout",
    11: "retrain_closed",
    12: "final_timeout",
    13: "final_errors",
    14: "zq_no_code",
    15: "pair_tie",
}
CAUSE = {name: code for code, name in CAUSES.items()}

# ZQ counts comparisons, 70 at most in a healthy run; PAM3's lock counts 277 points
TIMEOUTS = {"enable": 4, "zq": 80, "lock": 280, "threshold": 104, "delay": 264, "retrain": 104,
            "final": 2}


@dataclass
class Settings:
    settle: int = 64
    dwell: int = 16
    lock_dwell: int = 127
    final_length: int = 256
    zq_bypass: bool = True
    timeouts: dict = field(default_factory=lambda: dict(TIMEOUTS))
    seed_phase: int = 0
    slew_limits: tuple = field(default_factory=lambda: SLEW_LIMITS)
    # FFE training: the weight that the first pass runs at, the share that the walk starts from,
    # and the pull-up and pull-down units whose split bounds the scans (None leaves them unbounded)
    ffe_train: bool = False
    weight: int = 0
    share: int = ternary.NRZ_SHARE
    leg_units: tuple | None = None

    def check(self):
        # Shorter windows would make open or closed depend on where the RTL's window falls
        if self.dwell * WORD < PERIOD or self.final_length * WORD < PERIOD:
            raise ValueError("dwell and final length must cover 254 bits (16 words)")
        if self.lock_dwell < 1 or self.lock_dwell >= 1 << 12:
            raise ValueError(f"lock dwell {self.lock_dwell} outside 1 to 4095 words")
        if set(self.timeouts) != set(STEPS):
            raise ValueError(f"time-outs must name exactly the steps {STEPS}")
        if len(self.slew_limits) != 3 or not all(0 <= int(limit) <= ZQ_TOP["slew"] for limit in self.slew_limits):
            raise ValueError(f"slew limits {self.slew_limits} are not three counts 0 to {ZQ_TOP['slew']}")
        if not (0 <= self.weight < ternary.STEPS and 0 <= self.share <= ternary.SHARE_STEPS):
            raise ValueError(f"FFE weight {self.weight} or mid share {self.share} out of range")
        if self.leg_units is not None and (len(self.leg_units) != 2 or not all(
                0 <= int(units) <= LEG_UNITS for units in self.leg_units)):
            raise ValueError(f"leg units {self.leg_units} are not a pull-up and a pull-down count 0 to {LEG_UNITS}")


@dataclass
class ScanPoint:
    """errors counts one 254-bit period, except at a seed attempt, where it counts the RTL's
    window and is None for a seed of seven zeros."""
    step: str
    thr_codes: tuple
    dly_code: int
    dfe_mode: int
    errors: int | None


@dataclass
class Result:
    state: str = "FAILED"
    cause: int = 0
    thr_codes: tuple | None = None
    dly_code: int | None = None
    failed_slicer: int | None = None
    lock_dly_code: int | None = None
    lock_thr_code: int | None = None
    lock_errors: int | None = None
    lock_latency: int | None = None
    latency: int | None = None
    shift: int = 0
    delay_run: tuple | None = None
    expected: np.ndarray | None = None
    point_counts: dict = field(default_factory=lambda: {step: 0 for step in STEPS})
    points: list = field(default_factory=list)
    zq: "ZqResult | None" = None
    zpd: int | None = None
    zpu: int | None = None
    ztt: int | None = None
    slew: int | None = None
    mode: str = "nrz"
    lock_run: tuple | None = None
    pair_counts: tuple | None = None
    pair_phase: int | None = None
    final_bit_errors: int | None = None
    final_invalid_pairs: int | None = None
    open_ranges: dict = field(default_factory=dict)
    weight: int | None = None
    share: int | None = None
    # (weight, worse opening) of each weight scanned and (share, upper, lower openings) of each
    # share measured, openings in threshold codes
    weight_scan: list = field(default_factory=list)
    share_walk: list = field(default_factory=list)
    ffe_points: int = 0

    @property
    def cause_name(self):
        return CAUSES[self.cause]


class Failed(Exception):
    def __init__(self, cause, slicer=None):
        super().__init__(CAUSES[cause])
        self.cause = cause
        self.slicer = slicer


def widest_run(open_flags, bounded):
    """First widest run of True, as (first, last) indices; bounded runs may not touch either end."""
    best, start = None, None
    last = len(open_flags) - 1
    for i, flag in enumerate(list(open_flags) + [False]):
        if flag and start is None:
            start = i
        elif not flag and start is not None:
            stop = i - 1
            if not bounded or (start > 0 and stop < last):
                if best is None or stop - start > best[1] - best[0]:
                    best = (start, stop)
            start = None
    return best


def open_range(closed):
    """The widest open run of one threshold as (lowest, highest) open code, or None when no coarse
    code is open.

    A coarse pass every fourth code finds the widest open run, and each of its edges is then
    searched code by code, because the coarse pitch alone would leave the middle up to two
    codes off.
    """
    coarse = [not closed(code) for code in COARSE_THRESHOLDS]
    run = widest_run(coarse, bounded=False)
    if run is None:
        return None

    low, high = 4 * run[0], 4 * run[1]
    code = low - 1
    while code >= 0 and not closed(code):
        low = code
        code -= 1
    code = high + 1
    while code < THRESHOLD_CODES and not closed(code):
        high = code
        code += 1
    return low, high


def threshold_search(closed):
    """The middle of the open range of one threshold, or None when no coarse code is open."""
    found = open_range(closed)
    return None if found is None else (found[0] + found[1]) >> 1


def dac_end_codes(ranges, codes=THRESHOLD_CODES):
    """Smallest distance in codes between any slicer's open range and either end of the DAC.

    ranges holds each slicer's (lowest, highest) open code. A range that reaches code 0 or the top
    code gives 0, since the DAC's end and not the eye then bounds it.
    """
    ranges = list(ranges)
    if not ranges:
        raise ValueError("no open ranges")
    distances = []
    for entry in ranges:
        try:
            low, high = entry
        except (TypeError, ValueError):
            raise ValueError(f"open range {entry!r} is not a pair of codes") from None
        if not all(isinstance(code, numbers.Integral) and not isinstance(code, bool) for code in (low, high)):
            raise ValueError(f"open range {entry!r} is not a pair of whole codes")
        if not 0 <= low <= high < codes:
            raise ValueError(f"open range {low} to {high} is not inside codes 0 to {codes - 1}")
        distances.append(min(int(low), codes - 1 - int(high)))
    return min(distances)


def expected_from_seed(seed_bits, start, count):
    """PRBS7 continuing seven seed bits (oldest first), as placed from pattern index start."""
    bits = list(seed_bits)
    for _ in range(count):
        bits.append(bits[-7] ^ bits[-6])
    out = np.zeros(PERIOD, dtype=np.int8)
    for j, bit in enumerate(bits[7:]):
        out[(start + j) % PERIOD] = bit
    return out


class Trainer:
    def __init__(self, oracle, settings):
        settings.check()
        self.oracle = oracle
        self.settings = settings
        self.result = Result()
        self.thr = [32, 32, 32, 32]
        self.dly = 0
        self.expected = None
        # With FFE training the first pass runs at the middle share, where both PAM3 eyes open
        # whatever the register holds, and the share's walk starts from the register
        self.weight, self.share = settings.weight, settings.share
        if settings.ffe_train:
            self.set_ffe(self.weight, ternary.NRZ_SHARE)

    # Oracle access

    def stream(self, thr, dly, mode):
        received, sent = self.oracle.steady_stream(tuple(int(c) for c in thr), int(dly), int(mode))
        received = np.asarray(received)
        sent = np.asarray(sent)
        if received.shape != (PERIOD,) or sent.shape != (PERIOD,):
            raise ValueError(f"the oracle must return {PERIOD} received and sent bits")
        if not (np.isin(received, (0, 1)).all() and np.isin(sent, (0, 1)).all()):
            raise ValueError("the oracle returned bits other than 0 and 1")
        return received.astype(np.int8), sent.astype(np.int8)

    def start_point(self, step):
        counts = self.result.point_counts
        if counts[step] >= self.settings.timeouts[step]:
            raise Failed(CAUSE[step + "_timeout"])
        counts[step] += 1

    def record(self, step, thr, dly, mode, errors):
        errors = None if errors is None else int(errors)
        self.result.points.append(ScanPoint(step, tuple(thr), dly, mode, errors))

    # Counting

    def shifted(self, shift):
        return np.roll(self.expected, -shift)

    def counted_errors(self, received, expected, slicer=None):
        wrong = received != expected
        if slicer is not None:
            _, phase, previous = SLICERS[slicer]
            index = np.arange(PERIOD)
            wrong &= (index % 2 == phase) & (np.roll(expected, 1) == previous)
        return int(wrong.sum())

    def point_errors(self, thr, dly, mode, slicer=None):
        """Errors of one point against the expected sequence, of one slicer or of all."""
        received, _ = self.stream(thr, dly, mode)
        return self.counted_errors(received, self.shifted(self.result.shift), slicer)

    # Steps

    def enable(self):
        self.start_point("enable")

    def zq(self):
        if self.settings.zq_bypass:
            return
        compare = getattr(self.oracle, "zq_strong", None)
        if compare is None:
            raise ValueError("the oracle has no ZQ comparator, so ZQ can't run unbypassed")
        found = zq_calibrate(compare, lambda: self.start_point("zq"))
        result = self.result
        result.zq = found
        result.zpd, result.zpu, result.ztt = found.zpd, found.zpu, found.ztt
        result.slew = slew_setting(found.slew_units, self.settings.slew_limits)

    def lock(self):
        best = None
        for dly in COARSE_DELAYS:
            for code in COARSE_THRESHOLDS:
                self.start_point("lock")
                thr = (code,) * 4
                received, _ = self.stream(thr, dly, NORMAL)
                errors = int((received ^ np.roll(received, 6) ^ np.roll(received, 7)).sum())
                ones = int(received.sum())
                self.record("lock", thr, dly, NORMAL, errors)
                # ones within a quarter and three quarters of the bits, scaled to one period
                if not 4 * PERIOD <= 16 * ones <= 12 * PERIOD:
                    continue
                if best is None or errors < best[0]:
                    best = (errors, dly, code)
        if best is None:
            raise Failed(CAUSE["lock_no_point"])

        errors, self.dly, code = best
        self.thr = [code] * 4
        result = self.result
        result.lock_dly_code, result.lock_thr_code = self.dly, code
        scale = 8 * self.settings.lock_dwell / 127
        result.lock_errors = round(errors * scale) if self.settings.lock_dwell % 127 == 0 \
            else errors * scale

        dwell = self.settings.dwell
        kept = None
        for attempt in range(SEED_ATTEMPTS):
            self.start_point("lock")
            received, _ = self.stream(self.thr, self.dly, NORMAL)
            # The RTL seeds from wherever its words fall in the pattern, which seed_phase gives
            word = (self.settings.seed_phase + attempt * WORD * (dwell + SEED_OVERHEAD)) % PERIOD
            seed = [received[(word + 9 + j) % PERIOD] for j in range(7)]
            if not any(seed):
                self.record("lock", self.thr, self.dly, NORMAL, None)
                continue
            expected = expected_from_seed(seed, word + WORD, PERIOD)
            window = (word + WORD + np.arange(dwell * WORD)) % PERIOD
            errors = int((received[window] != expected[window]).sum())
            self.record("lock", self.thr, self.dly, NORMAL, errors)
            if kept is None or errors < kept[0]:
                kept = (errors, expected)
        if kept is None:
            raise Failed(CAUSE["lock_no_seed"])
        self.expected = kept[1]

    def slicer_range(self, step, slicer, timed=True):
        """One slicer's open range at the present codes, its threshold left at the middle."""
        mode = SLICERS[slicer][0]

        def closed(code):
            if timed:
                self.start_point(step)
            else:
                self.result.ffe_points += 1
            thr = list(self.thr)
            thr[slicer] = code
            errors = self.point_errors(thr, self.dly, mode, slicer)
            self.record(step, thr, self.dly, mode, errors)
            return errors > 0

        found = open_range(closed)
        if found is not None:
            self.thr[slicer] = (found[0] + found[1]) >> 1
        return found

    def train_thresholds(self, step):
        for slicer in range(len(SLICERS)):
            found = self.slicer_range(step, slicer)
            if found is None:
                raise Failed(CAUSE[step + "_closed"], slicer)
            self.result.open_ranges.setdefault(step, []).append(found)

    # FFE

    def set_ffe(self, weight, share):
        self.oracle.set_ffe(weight, share)
        self.weight, self.share = weight, share

    def clipped(self, weight, share):
        """True where the split of either leg's units needs more than a group holds."""
        if self.settings.leg_units is None:
            return False
        try:
            for units, leg in zip(self.settings.leg_units, (ternary.PULL_UP, ternary.PULL_DOWN)):
                ternary.split_units(int(units), leg, weight, share)
        except ValueError:
            return True
        return False

    def openings(self, step, slicers=(0, 1, 2, 3), stop_closed=False):
        """Open range widths in codes (0 when closed) of the slicers in turn; with stop_closed the
        slicers after a closed one are not searched and read 0."""
        widths = [0] * len(SLICERS)
        for slicer in slicers:
            found = self.slicer_range(step, slicer, timed=False)
            if found is None:
                if stop_closed:
                    break
                continue
            widths[slicer] = found[1] - found[0] + 1
        return widths

    def train_weight(self):
        """Scan every weight from 0 up to the top of the register or the first that the driver's
        groups can't hold, and keep the first with the widest opening of the worse eye."""
        result = self.result
        best = None
        for weight in range(ternary.STEPS):
            if self.clipped(weight, self.share):
                break
            self.set_ffe(weight, self.share)
            worse = min(self.openings("weight", stop_closed=True))
            result.weight_scan.append((weight, worse))
            if best is None or worse > best[1]:
                best = (weight, worse)
        if best is None:
            raise ValueError(f"the split can't hold weight 0 at share {self.share}")
        self.set_ffe(best[0], self.share)

    def share_difference(self, share):
        self.set_ffe(self.weight, share)
        widths = self.openings("share")
        upper, lower = min(widths[0], widths[2]), min(widths[1], widths[3])
        self.result.share_walk.append((share, upper, lower))
        return upper - lower

    def train_share(self):
        """Walk the share a step at a time from its register value towards equal upper and lower
        openings, and keep the nearer of the two shares where their difference changes sign.

        A wider upper eye wants a higher mid, so more share. Of two shares equally near the
        smaller is kept, so a walk from either end stops at the same share.
        """
        share = self.settings.share
        # a start that the groups can't hold leaves the first pass's share
        if self.clipped(self.weight, share):
            self.set_ffe(self.weight, ternary.NRZ_SHARE)
            return
        difference = self.share_difference(share)
        direction = 1 if difference > 0 else -1
        while difference:
            following = share + direction
            if not 0 <= following <= ternary.SHARE_STEPS or self.clipped(self.weight, following):
                break
            after = self.share_difference(following)
            if after and (after > 0) == (direction > 0):
                share, difference = following, after
                continue
            if abs(after) < abs(difference) or (abs(after) == abs(difference) and following < share):
                share = following
            break
        self.set_ffe(self.weight, share)

    def centre_delay(self):
        result = self.result
        while True:
            opened = []
            for dly in range(DELAY_CODES):
                self.start_point("delay")
                errors = self.point_errors(self.thr, dly, NORMAL)
                self.record("delay", self.thr, dly, NORMAL, errors)
                opened.append(errors == 0)

            run = widest_run(opened, bounded=True)
            if run is not None:
                result.delay_run = run
                self.dly = (run[0] + run[1]) >> 1
                return

            # No bounded run, so we look for the remnant of an eye at either end. A later
            # sampling instant sees a later bit (a later symbol in PAM3), so the eye beyond a run
            # cut by code 0 wants the sequence advanced.
            if result.shift != 0 or all(opened):
                raise Failed(CAUSE["delay_no_run"])
            left = opened.index(False) if opened[0] else 0
            right = opened[::-1].index(False) if opened[-1] else 0
            if left == 0 and right == 0:
                raise Failed(CAUSE["delay_no_run"])
            result.shift = 1 if left >= right else -1

    def final(self):
        self.start_point("final")
        received, _ = self.stream(self.thr, self.dly, NORMAL)
        errors = self.counted_errors(received, self.shifted(self.result.shift))
        self.record("final", self.thr, self.dly, NORMAL, errors)
        if errors:
            raise Failed(CAUSE["final_errors"])

    def latency(self, shift):
        _, sent = self.stream(self.thr, self.dly, NORMAL)
        expected = self.shifted(shift)
        for lag in range(127):
            if np.array_equal(expected, np.roll(sent, lag)):
                return lag
        return None

    def run(self):
        result = self.result
        try:
            self.enable()
            self.zq()
            self.lock()
            result.lock_latency = self.latency(0)
            self.pair()
            self.train_thresholds("threshold")
            self.centre_delay()
            self.train_thresholds("retrain")
            if self.settings.ffe_train:
                self.train_ffe()
            self.final()
            result.expected = self.expected
            result.state = "READY"
            result.latency = self.latency(result.shift)
            result.thr_codes = tuple(self.thr)
            result.dly_code = self.dly
        except Failed as failure:
            # The RTL leaves the codes of its last point on the outputs, which we don't model
            result.state = "FAILED"
            result.cause = failure.cause
            result.failed_slicer = failure.slicer
        return result

    def pair(self):
        """NRZ has no pairs."""

    def train_ffe(self):
        """Weight (and in PAM3 share), then thresholds, delay and thresholds again at them, each
        of these steps counting its points afresh."""
        self.train_weight()
        if self.result.mode == "pam3":
            self.train_share()
        result = self.result
        result.weight, result.share = self.weight, self.share
        for step in ("threshold", "delay", "retrain"):
            result.point_counts[step] = 0
        result.open_ranges = {}
        self.train_thresholds("threshold")
        self.centre_delay()
        self.train_thresholds("retrain")


# PAM3: 3b2s symbols of PRBS7 from the default seed, one period of 254 symbols (381 bits)
PAM3_PATTERN = ternary.encode(prbs(7, 3 * 127))


class Pam3Trainer(Trainer):
    """dq_logic's training in PAM3 on an oracle whose steady_symbols(thr_codes, dly_code, coded)
    returns the upper decisions, the lower decisions and the sent symbols of one 254-symbol period,
    with dfe_mode at 3. coded is False for the two-level PRBS7 of lock (HIGH for 1, LOW for 0)
    and True for the 3b2s stream. Index parity is slicer phase, as in NRZ."""

    def __init__(self, oracle, settings):
        super().__init__(oracle, settings)
        self.result.mode = "pam3"

    def symbols(self, thr, dly, coded):
        answer = self.oracle.steady_symbols(tuple(int(c) for c in thr), int(dly), bool(coded))
        upper, lower, sent = (np.asarray(part) for part in answer)
        if any(part.shape != (PERIOD,) for part in (upper, lower, sent)):
            raise ValueError(f"the oracle must return {PERIOD} upper and lower decisions and sent symbols")
        if not (np.isin(upper, (0, 1)).all() and np.isin(lower, (0, 1)).all()):
            raise ValueError("the oracle returned decisions other than 0 and 1")
        allowed = (ternary.LOW, ternary.MID, ternary.HIGH) if coded else (ternary.LOW, ternary.HIGH)
        if not np.isin(sent, allowed).all():
            raise ValueError(f"the oracle sent symbols other than {allowed}")
        return upper.astype(np.int8), lower.astype(np.int8), sent.astype(np.int8)

    # Lock runs as in NRZ on the upper decisions of the two-level stream
    def stream(self, thr, dly, mode):
        upper, _, sent = self.symbols(thr, dly, coded=False)
        return upper, (sent // ternary.HIGH).astype(np.int8)

    def record(self, step, thr, dly, mode, errors):
        super().record(step, thr, dly, PAM3_MODE, errors)

    def pair(self):
        """The 3b2s pattern placed at the lock, at the pair phase that the lock point confirms.

        The transmitter starts 3b2s at a word that begins from the PRBS7 seed, so the pattern
        starts where the expected two-level sequence is at the seed. That happens twice a
        period, 127 symbols apart, and the two placements pair the symbols differently. The
        upper decisions at the lock point, counted on the HIGH and LOW symbols, tell them apart.
        """
        bits = self.expected
        starts = [i for i in range(PERIOD)
                  if bits[(i - 1) % PERIOD] == 1 and not any(bits[(i - j) % PERIOD] for j in range(2, 8))]
        if len(starts) != 2:
            raise ValueError(f"the expected PRBS7 reaches its seed {len(starts)} times a period, not twice")

        self.start_point("lock")
        upper, _, _ = self.symbols(self.thr, self.dly, coded=True)
        placed, counts = [], []
        for start in starts:
            pattern = np.roll(PAM3_PATTERN, start)
            outer = pattern != ternary.MID
            placed.append(pattern)
            counts.append(int(((upper != (pattern == ternary.HIGH)) & outer).sum()))
        self.record("lock", self.thr, self.dly, PAM3_MODE, min(counts))
        self.result.pair_counts = tuple(counts)
        if counts[0] == counts[1]:
            raise Failed(CAUSE["pair_tie"])
        chosen = int(np.argmin(counts))
        self.expected = placed[chosen]
        self.pair_start = starts[chosen] % 2

        self.centre_lock()

    def centre_lock(self):
        """The delay at which thresholds are trained: the middle of the widest run of coarse delays
        at which the pair check's count is zero, or the lock's own delay if there is none.

        The two-level eye is wider than either PAM3 eye, so the lock's first error-free point
        can sit where a PAM3 eye is still closed.
        """
        opened = []
        for dly in COARSE_DELAYS:
            self.start_point("lock")
            upper, _, _ = self.symbols(self.thr, dly, coded=True)
            errors = int(((upper != (self.expected == ternary.HIGH)) & (self.expected != ternary.MID)).sum())
            self.record("lock", self.thr, dly, PAM3_MODE, errors)
            opened.append(errors == 0)
        run = widest_run(opened, bounded=False)
        if run is not None:
            self.result.lock_run = (COARSE_DELAYS[run[0]], COARSE_DELAYS[run[1]])
            self.dly = (COARSE_DELAYS[run[0]] + COARSE_DELAYS[run[1]]) // 2

    def slicer_errors(self, upper, lower, expected, slicer=None):
        """Errors of one slicer, or of all four, on the symbols that each eye separates."""
        index = np.arange(PERIOD)
        high = expected == ternary.HIGH
        at_least_mid = expected >= ternary.MID
        upper_wrong = (upper != high) & at_least_mid
        lower_wrong = (lower != at_least_mid) & ~high
        if slicer is None:
            return int(upper_wrong.sum() + lower_wrong.sum())
        phase, minus = divmod(slicer, 2)
        wrong = lower_wrong if minus else upper_wrong
        return int((wrong & (index % 2 == phase)).sum())

    def point_errors(self, thr, dly, mode, slicer=None):
        upper, lower, _ = self.symbols(thr, dly, coded=True)
        return self.slicer_errors(upper, lower, self.shifted(self.result.shift), slicer)

    @property
    def pair_first(self):
        """Parity of the positions where a pair starts, after the shift."""
        return (self.pair_start - self.result.shift) % 2

    def final(self):
        """Zero bit errors and zero invalid pairs, decoded at the pair phase."""
        self.start_point("final")
        upper, lower, _ = self.symbols(self.thr, self.dly, coded=True)
        expected = self.shifted(self.result.shift)
        received = ternary.symbols_from_decisions(upper, lower)
        self.record("final", self.thr, self.dly, PAM3_MODE, int((received != expected).sum()))
        first = self.pair_first
        bits, invalid = ternary.decode(np.roll(received, -first))
        wanted, _ = ternary.decode(np.roll(expected, -first))
        result = self.result
        result.final_bit_errors = int((bits != wanted).sum())
        result.final_invalid_pairs = invalid
        if result.final_bit_errors or invalid:
            raise Failed(CAUSE["final_errors"])

    def latency(self, shift):
        # before the pair check the line still carries the two-level stream
        if self.result.pair_counts is None:
            return super().latency(shift)
        _, _, sent = self.symbols(self.thr, self.dly, coded=True)
        expected = self.shifted(shift)
        for lag in range(PERIOD):
            if np.array_equal(expected, np.roll(sent, lag)):
                return lag
        return None

    def run(self):
        result = super().run()
        if result.state == "READY":
            result.pair_phase = self.pair_first
        return result


def train(oracle, settings=None, pam3=False):
    """Train the four thresholds and the delay code as dq_logic does, and return a Result."""
    trainer = Pam3Trainer if pam3 else Trainer
    return trainer(oracle, settings or Settings()).run()


def margin_map(oracle, result, slicer, settings=None):
    """The margin scan of one slicer after READY, as errors a 254-bit period.

    Row t is threshold code 4t and column d is delay code 8d. The RTL counts over its own window
    and saturates at 15, so its cells are zero exactly where ours are.
    """
    if result.state != "READY":
        raise ValueError("the margin scan runs only after READY")
    trainer = (Pam3Trainer if result.mode == "pam3" else Trainer)(oracle, settings or Settings())
    trainer.expected = result.expected
    trainer.result.shift = result.shift
    mode = SLICERS[slicer][0]
    errors = np.zeros((16, 16), dtype=int)
    for column, dly in enumerate(COARSE_DELAYS):
        for row, code in enumerate(COARSE_THRESHOLDS):
            thr = list(result.thr_codes)
            thr[slicer] = code
            errors[row, column] = trainer.point_errors(thr, dly, mode, slicer)
    return errors


# ZQ calibration

# Replicas in the order the step calibrates them (zq_sel 0 to 3), each with the top of its search.
# The driver legs' replicas count half units, so that the nearer of two bracketing driver codes can
# be chosen; the termination and the slew replica count whole units.
ZQ_REPLICAS = ("pull_up", "termination", "pull_down", "slew")
ZQ_TOP = {"pull_up": 95, "termination": 255, "pull_down": 95, "slew": 31}
DRIVER_UNITS = 47
# a driver leg holds 46 units on its two main groups, so a replica's 47 units clamp there
LEG_UNITS = 46


@dataclass
class ZqResult:
    zpu_units: int
    ztt: int
    zpd_units: int
    slew_units: int
    comparisons: int
    boundaries: dict

    @property
    def zpu(self):
        return driver_code(self.zpu_units)

    @property
    def zpd(self):
        return driver_code(self.zpd_units)


def driver_code(units):
    """Driver segment bits for a unit count: bits 0 to 2 in binary, then 8-unit segments from bit 3 up."""
    if not 0 <= units <= DRIVER_UNITS:
        raise ValueError(f"{units} units outside the driver's 0 to {DRIVER_UNITS}")
    return (units & 7) | (((1 << (units >> 3)) - 1) << 3)


def replica_code(replica, code):
    """The replica's code inputs for a search code: (segment bits, half-unit bit)."""
    if replica in ("pull_up", "pull_down"):
        return driver_code(code >> 1), code & 1
    return code, 0


def zq_boundary(strong, top):
    """Smallest code in 0..top at which strong(code) holds, by bisection, or None.

    Both ends are tried first, so a replica that is strong at code 0 or still weak at its top
    code fails at once instead of walking to its end.
    """
    if strong(0) or not strong(top):
        return None
    weak, enough = 0, top
    while enough - weak > 1:
        middle = (weak + enough) >> 1
        if strong(middle):
            enough = middle
        else:
            weak = middle
    return enough


def zq_calibrate(compare, start_point=lambda: None):
    """dq_logic's ZQ step on a comparator, compare(replica, code, zpu_units, swap) -> strong.

    Each replica is searched twice, with the comparator's inputs straight and swapped, and the
    two boundaries are averaged, which cancels the comparator's own offset to first order. A
    replica with no boundary raises Failed with cause zq_no_code.
    """
    boundaries = {}
    count = 0
    units = {}
    for replica in ZQ_REPLICAS:
        found = []
        for swap in (0, 1):
            def strong(code):
                nonlocal count
                start_point()
                count += 1
                return bool(compare(replica, code, units.get("pull_up"), swap))

            boundary = zq_boundary(strong, ZQ_TOP[replica])
            if boundary is None:
                raise Failed(CAUSE["zq_no_code"])
            found.append(boundary)
        boundaries[replica] = tuple(found)
        if replica in ("pull_up", "pull_down"):
            # half units: the nearer whole unit to the boundary's estimate, half a step below the mean
            units[replica] = min((found[0] + found[1] + 1) >> 2, LEG_UNITS)
        else:
            units[replica] = (found[0] + found[1]) >> 1
    return ZqResult(units["pull_up"], units["termination"], units["pull_down"], units["slew"], count, boundaries)


# Slew setting from the transistor-only replica's count: more units to reach the 240 ohm means
# slower transistors, so a stronger pre-driver. The register holds these limits from reset.
SLEW_LIMITS = (14, 18, 22)


def slew_setting(units, limits=SLEW_LIMITS):
    """Pre-driver setting 0 to 3 for the slew replica's unit count."""
    return sum(units >= limit for limit in limits)


def table_compare(tables, offset=0.0):
    """compare() for zq_calibrate from the plant's ZQ margin tables and a comparator offset in volts.

    A margin is the replica side's voltage above its reference, signed so that strong means
    positive; swapping the inputs turns the offset's sign.
    """
    def compare(replica, code, zpu_units, swap):
        margins = tables[replica]
        if replica == "pull_down":
            if zpu_units is None:
                raise ValueError("the pull-down replica is compared only after the pull-up step")
            margins = margins[zpu_units]
        return margins[code] + (-offset if swap else offset) > 0

    return compare
