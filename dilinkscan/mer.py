"""Multiple-edge-response model of the DQ bit at the slicer input.

We follow Hybrid Statistical and Time-Domain Simulation Methodology for
High-speed Links, Section III.A, with edges of second order. Waveforms are
sampled uniformly, spu samples a UI, and bit n of every line launches at
sample start + n * spu.
"""

from dataclasses import dataclass

import numpy as np

from dilinkscan.measure import decision_margin, eye_height_after_dfe, sample
from dilinkscan.statistics import to_quanta

# thr_code order, each with the (phase, previous bit) it sees
SLICERS = ("even+", "even-", "odd+", "odd-")
SLICER_CLASS = {"even+": (0, 1), "even-": (0, 0), "odd+": (1, 1), "odd-": (1, 0)}
DELAY_CODES = 128
THRESHOLD_CODES = 64
# singular values below this fraction of the largest are a gauge of the shared tails
TAIL_RCOND = 1e-9


@dataclass
class VictimEdges:
    level: float
    rise_00: np.ndarray
    rise_10: np.ndarray
    fall_11: np.ndarray
    fall_01: np.ndarray
    residual_rms: float
    spu: int


@dataclass
class AggressorEdges:
    rise: list
    fall: list
    level: float
    residual_rms: float
    spu: int


@dataclass
class Samples:
    index: np.ndarray
    instants: np.ndarray
    values: np.ndarray
    bits: np.ndarray
    previous: np.ndarray

    @property
    def phase(self):
        return self.index % 2


@dataclass
class Opening:
    lo: float
    hi: float

    @property
    def centre(self):
        return 0.5 * (self.lo + self.hi)

    @property
    def half(self):
        return 0.5 * (self.lo - self.hi)


@dataclass
class Training:
    delay_code: int
    threshold_codes: tuple
    eye_height: float
    decision_margin: float
    worst_half_opening: np.ndarray
    openings: dict


# input checks

def _count(value, name, smallest):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} {value!r} is not an integer")
    if value < smallest:
        raise ValueError(f"{name} {value} is below {smallest}")
    return int(value)


def _waveform(v):
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size == 0:
        raise ValueError(f"waveform of shape {v.shape} is not a trace")
    if not np.all(np.isfinite(v)):
        raise ValueError("waveform holds a non-finite value")
    return v


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError(f"{name} is not a sequence of at least two bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int8)


def _covers(bits, name, spu, start, count):
    if start + len(bits) * spu < count:
        raise ValueError(f"{name} has {len(bits)} bits, which end at sample "
                         f"{start + len(bits) * spu} before the {count} samples")


# transitions

def victim_transitions(bits):
    """Launch bit numbers of rise_00, rise_10, fall_11, fall_01.

    The line is taken as settled at bits[0] before the sequence, so bit 1 is
    the first that can switch and it sees b[-1] = b[0].
    """
    b = np.asarray(bits, dtype=np.int8)
    before = np.concatenate([b[:1], b[:-1]])
    earlier = np.concatenate([b[:1], before[:-1]])
    rise = (before == 0) & (b == 1)
    fall = (before == 1) & (b == 0)
    return {
        "rise_00": np.flatnonzero(rise & (earlier == 0)),
        "rise_10": np.flatnonzero(rise & (earlier == 1)),
        "fall_11": np.flatnonzero(fall & (earlier == 1)),
        "fall_01": np.flatnonzero(fall & (earlier == 0)),
    }


def aggressor_transitions(bits):
    b = np.asarray(bits, dtype=np.int8)
    before = np.concatenate([b[:1], b[:-1]])
    return {
        "rise": np.flatnonzero((before == 0) & (b == 1)),
        "fall": np.flatnonzero((before == 1) & (b == 0)),
    }


# least squares

def _tail_shapes(samples, spu, taus):
    """Decaying exponentials of time constants taus (UI), held after `samples` like the edge itself."""
    after = np.arange(samples) / spu
    return [np.exp(-after / tau) for tau in taus]


def _tail_columns(count, launches, start, spu, free, taus, length):
    """Shared columns of one response over the whole waveform: its held value, then its tail shapes.

    From sample `free` after a launch on, the response is a held value plus a sum of decaying
    exponentials of unknown amplitude, each held from sample `length` on as the edge is.
    """
    columns = np.zeros((count, 1 + len(taus)))
    shapes = _tail_shapes(length - free, spu, taus)
    for launch in start + np.asarray(launches, dtype=np.int64) * spu + free:
        if launch >= count:
            break
        columns[launch:, 0] += 1.0
        for k, shape in enumerate(shapes):
            span = min(len(shape), count - launch)
            columns[launch:launch + span, 1 + k] += shape[:span]
            columns[launch + span:, 1 + k] += shape[-1]
    return columns


def _phase_count(low, high, r, spu):
    """Samples j of phase r (j % spu == r) with low <= j < high."""
    return max(0, -(-(high - r) // spu) - -(-(low - r) // spu))


def _solve_edges(v, launches, names, spu, start, free, length, tails, tail_taus, lead, held=None, gauge=()):
    """Starting level and one edge response for each list of launches.

    Samples lead to free[e] of response e are unknowns of their own, and the `lead` samples
    before them are zero, as they are before a response crosses the channel. From free[e] on the
    response is the sum of sign * (final + tail) over its terms tails[e] = ((group, sign), ...),
    where a group's tail is a sum of exponentials of time constants tail_taus[group] (UI) with
    unknown amplitudes, and its final a held value unless held[group] is False. Finals and tails
    are shared by every phase; a sample at phase r within its UI only sees free samples of that
    same phase, so each phase is its own small problem. We remove the shared unknowns per phase by
    projection, solve for them from what is left, and then finish each phase. Responses come out
    `length` samples long. A launch listed twice counts twice.

    gauge lists the sample spans (low, high) of the free samples' known null directions, one span
    a direction. Each phase must then lose exactly that many ranks, and it is solved at minimum
    norm, which fixes the gauge without changing what the edges predict.
    """
    count = len(v)
    responses = len(launches)
    launches = [np.asarray(n, dtype=np.int64) for n in launches]
    if start + max(free) > count:
        raise ValueError(f"waveform of {count} samples ends before the longest free edge "
                         f"after the first launch at sample {start}")

    held = [True] * len(tail_taus) if held is None else list(held)
    skip = [0 if h else 1 for h in held]
    sizes = [1 + len(t) - k for t, k in zip(tail_taus, skip)]
    offsets = np.concatenate([[1], 1 + np.cumsum(sizes)])
    shared_full = np.zeros((count, offsets[-1]))
    shared_full[:, 0] = 1.0
    for n, f, terms in zip(launches, free, tails):
        for group, sign in terms:
            columns = _tail_columns(count, n, start, spu, f, tail_taus[group], length)
            shared_full[:, offsets[group]:offsets[group + 1]] += sign * columns[:, skip[group]:]

    projected_shared = []
    projected_values = []
    solutions = []
    for r in range(spu):
        rows = np.arange((start + r) % spu, count, spu)
        m = (rows - start - r) // spu
        first = -(-(lead - r) // spu) if lead > r else 0
        counts = [max(0, -(-(f - r) // spu) - first) for f in free]
        columns = np.concatenate([[0], np.cumsum(counts)])
        local = np.zeros((rows.size, columns[-1]))
        for e, n in enumerate(launches):
            if counts[e] == 0:
                continue
            row = n[:, None] + first + np.arange(counts[e])[None, :] - m[0]
            column = np.broadcast_to(columns[e] + np.arange(counts[e]), row.shape)
            inside = row < rows.size
            np.add.at(local, (row[inside], column[inside]), 1.0)

        target = np.column_stack([shared_full[rows], v[rows]])
        if local.shape[1]:
            solution, _, rank, _ = np.linalg.lstsq(local, target, rcond=None)
            deficit = sum(_phase_count(low, high, r, spu) for low, high in gauge)
            if gauge and rank > local.shape[1] - deficit:
                raise ValueError(f"phase {r} of {spu} has rank {rank} of {local.shape[1]}, above the "
                                 f"{local.shape[1] - deficit} that its gauge leaves")
            if rank < local.shape[1] - deficit:
                missing = [names[e] for e in range(responses) if counts[e] and
                           np.linalg.matrix_rank(local[:, columns[e]:columns[e + 1]]) < counts[e]]
                raise ValueError(f"the sequences do not excite {', '.join(missing) or 'the edges independently'} "
                                 f"over their free length (phase {r} of {spu})")
            remainder = target - local @ solution
        else:
            solution = np.zeros((0, target.shape[1]))
            remainder = target
        projected_shared.append(remainder[:, :-1])
        projected_values.append(remainder[:, -1])
        solutions.append((first, counts, columns, solution))

    # level, held values and tails
    a = np.vstack(projected_shared)
    y = np.concatenate(projected_values)
    if not gauge:
        common, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
        if rank < a.shape[1]:
            raise ValueError("the sequences do not separate the level from the edge tails")
    else:
        # With several time constants the tails of the pairs that change come out dependent on each
        # other to about 1e-11, so we take them at minimum norm as well. The level and the held
        # values must still be free of that null space.
        scale = np.linalg.norm(a, axis=0)
        scale[scale == 0] = 1.0
        _, values, vt = np.linalg.svd(a / scale, full_matrices=False)
        kept = values > TAIL_RCOND * values[0]
        pinned = [0] + [offsets[g] for g in range(len(held)) if held[g]]
        if np.any(np.abs(vt[~kept][:, pinned]) > 1e-6):
            raise ValueError("the sequences do not separate the level from the edge tails")
        common = np.linalg.lstsq(a / scale, y, rcond=TAIL_RCOND)[0] / scale

    edges = np.zeros((responses, length))
    for r, (first, counts, columns, solution) in enumerate(solutions):
        phase = solution[:, -1] - solution[:, :-1] @ common
        for e in range(responses):
            at = r + (first + np.arange(counts[e])) * spu
            edges[e, at] = phase[columns[e]:columns[e + 1]]
    for e, (f, terms) in enumerate(zip(free, tails)):
        edges[e, f:] = 0.0
        for group, sign in terms:
            base = offsets[group]
            tail = np.full(length - f, common[base] if held[group] else 0.0)
            for k, shape in enumerate(_tail_shapes(length - f, spu, tail_taus[group])):
                tail += common[base + 1 - skip[group] + k] * shape
            edges[e, f:] += sign * tail
    return float(common[0]), edges


def extract_edges(v, victim_bits, aggressor_bits_list, spu, start, victim_ui, aggressor_ui, length_ui, tail_taus=(),
                  lead_ui=0):
    """The victim's four edges and each neighbour's rise and fall, solved together from one waveform.

    Every edge is zero for lead_ui, the time that no response takes to cross the channel. Victim
    edges are then free up to victim_ui and follow a fitted tail of exponentials with time
    constants tail_taus (UI) to their final value; neighbour edges are free up to aggressor_ui and
    then held. Every edge comes out length_ui long, its last sample held after that.
    """
    v = _waveform(v)
    victim_bits = _bits(victim_bits, "victim bits")
    spu = _count(spu, "spu", 1)
    start = _count(start, "start", 0)
    victim_ui = _count(victim_ui, "victim_ui", 1)
    aggressor_ui = _count(aggressor_ui, "aggressor_ui", 1)
    length_ui = _count(length_ui, "length_ui", max(victim_ui, aggressor_ui) + 1)
    lead_ui = _count(lead_ui, "lead_ui", 0)
    if lead_ui >= min(victim_ui, aggressor_ui):
        raise ValueError(f"lead of {lead_ui} UI leaves no free samples")
    tail_taus = tuple(float(tau) for tau in tail_taus)
    if any(not tau > 0 for tau in tail_taus):
        raise ValueError(f"tail time constants {tail_taus} must be positive")
    _covers(victim_bits, "victim bits", spu, start, len(v))

    # Every rise of a line ends at the same level and every fall at the other, and late in the edge
    # the line is linear, so each line's edges share one final swing and one tail, signed.
    transitions = victim_transitions(victim_bits)
    names = list(transitions)
    launches = list(transitions.values())
    free = [victim_ui * spu] * 4
    tails = [((0, 1.0),), ((0, 1.0),), ((0, -1.0),), ((0, -1.0),)]
    group_taus = [tail_taus]
    for i, bits in enumerate(aggressor_bits_list):
        bits = _bits(bits, f"aggressor {i} bits")
        _covers(bits, f"aggressor {i} bits", spu, start, len(v))
        group_taus.append(())
        for (kind, n), sign in zip(aggressor_transitions(bits).items(), (1.0, -1.0)):
            names.append(f"aggressor {i} {kind}")
            launches.append(n)
            free.append(aggressor_ui * spu)
            tails.append(((len(group_taus) - 1, sign),))
    if len(names) == 4:
        raise ValueError("no aggressor sequences")

    level, edges = _solve_edges(v, launches, names, spu, start, free, length_ui * spu, tails, group_taus,
                                lead_ui * spu)
    victim = VictimEdges(level, *edges[:4], residual_rms=0.0, spu=spu)
    aggressors = AggressorEdges(rise=list(edges[4::2]), fall=list(edges[5::2]), level=level, residual_rms=0.0,
                                spu=spu)
    model = superpose(victim, victim_bits, aggressors, aggressor_bits_list, spu, start, len(v))
    victim.residual_rms = aggressors.residual_rms = float(np.sqrt(np.mean((v - model) ** 2)))
    return victim, aggressors


# superposition

@dataclass
class TapTable:
    """Every edge of a line sampled `tap` symbols after its launch plus each delay (UI).

    values has shape (taps, edges + 1, delays), the last edge row zero for a symbol that launches
    nothing, and matrix holds the same values edge by edge with the taps from high - 1 down to
    low, in the order of the indicator windows. From tap `high` on every edge is at its final.
    """

    low: int
    high: int
    values: np.ndarray
    matrix: np.ndarray


class EdgeTable:
    """One line's edge responses, row c launched by a symbol of transition code c, and their sum.

    Equation 2 of Hybrid Statistical and Time-Domain Simulation Methodology for High-speed Links
    (Section III.A), evaluated at chosen instants: the value delay UI after the launch of symbol n
    is the sum over taps k of the edge launched by symbol n - k, taken k + delay UI after its
    launch, plus the finals of every edge launched before the taps. Code -1 launches nothing.

    A quantised table holds every tap value and final in whole quanta of 0.1 uV, and its sums
    are int64 quanta, which no summation order can change.
    """

    def __init__(self, rows, spu, quantised=False):
        self.rows = np.atleast_2d(np.asarray(rows, dtype=float))
        if self.rows.shape[1] == 0 or not np.all(np.isfinite(self.rows)):
            raise ValueError("edges must be finite and not empty")
        self.spu = spu
        self.quantised = bool(quantised)
        self.finals = to_quanta(self.rows[:, -1]) if self.quantised else self.rows[:, -1]

    def table(self, delays, taps=None, dtype=np.float64):
        delays = np.atleast_1d(np.asarray(delays, dtype=float))
        if taps is None:
            taps = (int(np.floor(-delays.max())),
                    int(np.ceil((self.rows.shape[1] - 1) / self.spu - delays.min())) + 1)
        low, high = taps
        at = (np.arange(low, high)[:, None] + delays[None, :]) * self.spu
        samples = np.arange(self.rows.shape[1])
        if self.quantised and dtype != np.float64:
            raise ValueError("a quantised table is held in float64")
        values = np.zeros((high - low, len(self.rows) + 1, len(delays)), dtype=dtype)
        for c, row in enumerate(self.rows):
            values[:, c] = np.interp(at, samples, row, left=0.0, right=row[-1])
        if self.quantised:
            values = to_quanta(values).astype(np.float64)

            # The product in values() runs in float64 for BLAS speed. With whole quanta every partial
            # sum is a whole number below 2^53, so it is exact in any order and goes to int64 unchanged.
            if np.abs(values).sum(axis=(0, 1)).max() >= 2.0 ** 52:
                raise ValueError("edge values too large to sum exactly in quanta")
        matrix = values[::-1, :-1].transpose(1, 0, 2).reshape(-1, len(delays))
        return TapTable(low, high, values, np.ascontiguousarray(matrix))

    def indicators(self, codes, table):
        """Each edge's launch flags, padded for the table's taps, and the running sum of finals."""
        codes = np.asarray(codes)
        dtype = table.values.dtype
        front, back = max(0, table.high - 1), max(0, -table.low)
        flags = np.zeros((len(self.rows), front + len(codes) + back), dtype=dtype)
        flags[:, front:front + len(codes)] = codes[None, :] == np.arange(len(self.rows))[:, None]
        finals = np.where(codes >= 0, self.finals[np.maximum(codes, 0)], 0)
        if not self.quantised:
            finals = finals.astype(float)
        return flags, np.concatenate([np.zeros(1, dtype=finals.dtype), np.cumsum(finals)])

    def values(self, table, indicators, newest):
        """Sum at every delay of the table after the launch of each symbol newest[p], shape (points, delays).

        indicators come from indicators() at the same taps; symbols before the first launch nothing.
        A quantised table gives int64 quanta.
        """
        flags, total = indicators
        newest = np.asarray(newest, dtype=np.int64)
        coded = len(total) - 1
        if newest.size and (newest.min() < 0 or newest.max() >= coded):
            raise ValueError(f"symbols {newest.min()} to {newest.max()} outside the {coded} coded")
        taps = table.high - table.low
        start = newest - table.high + 1 + max(0, table.high - 1)
        view = np.lib.stride_tricks.sliding_window_view(flags, taps, axis=1)
        result = np.hstack([view[c, start] for c in range(len(self.rows))]) @ table.matrix

        # edges launched before the taps have settled
        settled = total[np.clip(newest - table.high + 1, 0, coded)][:, None]
        if self.quantised:
            return result.astype(np.int64) + settled
        result += settled.astype(table.values.dtype)
        return result

    @staticmethod
    def at(table, window, which):
        """Moving part of the sum at one delay a point: window[p, k] is the code of tap k, which[p] the delay."""
        window = np.where(np.asarray(window) < 0, table.values.shape[1] - 1, window)
        taps = np.arange(window.shape[1])
        return table.values[taps[None, :], window, np.asarray(which)[:, None]].sum(axis=1)

    def waveform(self, codes, start, count):
        """Sum of every edge over samples 0 to count - 1, symbol n launched at sample start + n spu."""
        spu = self.spu
        symbols = max(0, -(-(count - start) // spu))
        table = self.table(np.arange(spu) / spu)
        values = self.values(table, self.indicators(codes, table), np.arange(symbols))
        return np.concatenate([np.zeros(min(start, count), dtype=values.dtype), values.ravel()[:max(0, count - start)]])


def victim_codes(bits):
    """Victim transition code of each bit: rise_00, rise_10, fall_11, fall_01 as 0 to 3, -1 for none."""
    codes = np.full(len(bits), -1, dtype=np.int64)
    for c, launches in enumerate(victim_transitions(bits).values()):
        codes[launches] = c
    return codes


def aggressor_codes(bits):
    codes = np.full(len(bits), -1, dtype=np.int64)
    for c, launches in enumerate(aggressor_transitions(bits).values()):
        codes[launches] = c
    return codes


def superpose(victim, bits, aggressors, aggressor_bits_list, spu, start, count):
    """Model waveform of `count` samples; aggressors may be None for quiet neighbours."""
    bits = _bits(bits, "bits")
    spu = _count(spu, "spu", 1)
    start = _count(start, "start", 0)
    count = _count(count, "count", 1)
    if victim.spu != spu:
        raise ValueError(f"victim edges were taken at {victim.spu} samples a UI, not {spu}")
    _covers(bits, "bits", spu, start, count)

    edges = EdgeTable([victim.rise_00, victim.rise_10, victim.fall_11, victim.fall_01], spu)
    waveform = victim.level + edges.waveform(victim_codes(bits), start, count)

    # Neighbours add edges only, since their level is the quiet victim's own
    if aggressors is None:
        return waveform
    if aggressors.spu != spu:
        raise ValueError(f"aggressor edges were taken at {aggressors.spu} samples a UI, not {spu}")
    if len(aggressor_bits_list) != len(aggressors.rise):
        raise ValueError(f"{len(aggressor_bits_list)} aggressor sequences for "
                         f"{len(aggressors.rise)} characterised aggressors")
    for i, aggressor_bits in enumerate(aggressor_bits_list):
        aggressor_bits = _bits(aggressor_bits, f"aggressor {i} bits")
        _covers(aggressor_bits, f"aggressor {i} bits", spu, start, count)
        edges = EdgeTable([aggressors.rise[i], aggressors.fall[i]], spu)
        waveform += edges.waveform(aggressor_codes(aggressor_bits), start, count)
    return waveform


# sampling and the DFE eye

def bit_instants(even_instant, odd_instant, spu, count):
    """Fractional sample index at which each of `count` bits is sampled.

    even_instant is where clk_e samples bit 0 and odd_instant where clk_o
    samples bit 1; each phase then repeats every 2 UI.
    """
    n = np.arange(count)
    return np.where(n % 2 == 0, even_instant + n * spu, odd_instant + (n - 1) * spu).astype(float)


def sample_bits(waveform, bits, instants, first=1, last=None):
    """Values of bits[first:last] at their own instants.

    By default `last` is the first bit whose instant falls past the waveform.
    """
    waveform = _waveform(waveform)
    bits = _bits(bits, "bits")
    instants = np.asarray(instants, dtype=float)
    if instants.shape != bits.shape:
        raise ValueError(f"{instants.size} instants for {bits.size} bits")
    first = _count(first, "first", 1)
    if last is None:
        beyond = np.flatnonzero(instants[first:] > len(waveform) - 1)
        last = first + beyond[0] if beyond.size else len(bits)
    last = _count(last, "last", first + 1)
    if last > len(bits):
        raise ValueError(f"last bit {last} is past the {len(bits)} bits")

    index = np.arange(first, last)
    values = sample(np.arange(len(waveform), dtype=float), waveform, instants[index])
    return Samples(index=index, instants=instants[index], values=values,
                   bits=bits[index], previous=bits[index - 1])


def dfe_openings(samples):
    """Per slicer, lowest 1 and highest 0 among the bits it decides."""
    openings = {}
    for name in SLICERS:
        phase, previous = SLICER_CLASS[name]
        chosen = (samples.phase == phase) & (samples.previous == previous)
        ones = samples.values[chosen & (samples.bits == 1)]
        zeros = samples.values[chosen & (samples.bits == 0)]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError(f"no 1 or no 0 among the bits that the {name} slicer decides")
        openings[name] = Opening(lo=float(ones.min()), hi=float(zeros.max()))
    return openings


def dfe_eye_height(samples):
    return eye_height_after_dfe(samples.values, samples.bits, samples.previous)


def slicer_used(phase, previous):
    """Index into SLICERS of the slicer that decides a bit."""
    return 2 * np.asarray(phase) + 1 - np.asarray(previous)


def predicted_decisions(samples, references, offsets):
    """Noiseless decisions of the loop-unrolled DFE.

    Like dfe_select, each decision picks the slicer by the previous decision
    rather than the sent bit, so one error can run on; the first compared bit
    uses its sent previous bit.
    """
    thresholds = np.asarray(references, dtype=float) + np.asarray(offsets, dtype=float)
    if thresholds.shape != (len(SLICERS),):
        raise ValueError(f"need {len(SLICERS)} references and offsets")
    decisions = np.empty(len(samples.values), dtype=np.int8)
    previous = samples.previous[0] if len(decisions) else 0
    for i, (value, phase) in enumerate(zip(samples.values, samples.phase)):
        decisions[i] = value > thresholds[slicer_used(phase, previous)]
        previous = decisions[i]
    return decisions


def samples_margin(samples, references, offsets):
    """Smallest decision margin, each bit against the slicer its sent previous bit selects."""
    references = np.asarray(references, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    used = slicer_used(samples.phase, samples.previous)
    return decision_margin(samples.values, references[used], offsets[used], samples.bits)


# training

def centre_delay_code(worst_half_opening):
    worst = np.asarray(worst_half_opening, dtype=float)
    if worst.ndim != 1 or worst.size == 0 or not np.all(np.isfinite(worst)):
        raise ValueError("worst half-openings must be a finite sequence")
    best = worst.max()
    if best <= 0:
        raise ValueError(f"eye closed at every delay code (best half-opening {best * 1e3:.1f} mV)")

    # A code is open where its worst class keeps half the best opening; we
    # take the middle of the widest open run, as delay centring does, so one
    # sharp peak does not pull the code away from a broad eye.
    open_codes = np.concatenate([[False], worst > 0.5 * best, [False]])
    edges = np.flatnonzero(np.diff(open_codes.astype(np.int8)))
    starts, stops = edges[0::2], edges[1::2]
    widest = np.argmax(stops - starts)
    return int((starts[widest] + stops[widest] - 1) // 2)


def choose_codes(waveform, bits, spu, even_instants, odd_instants, dac_maps, offsets, first=1):
    """Delay code and the four threshold codes (SLICERS order) from the model.

    even_instants[code] and odd_instants[code] are where clk_e samples bit 0
    and clk_o samples bit 1 at that delay code, as fractional sample indices of
    the waveform. dac_maps[s][code] is slicer s's reference in volts and
    offsets[s] its input-referred offset.
    """
    waveform = _waveform(waveform)
    bits = _bits(bits, "bits")
    spu = _count(spu, "spu", 1)
    first = _count(first, "first", 1)
    even_instants = np.asarray(even_instants, dtype=float)
    odd_instants = np.asarray(odd_instants, dtype=float)
    dac_maps = np.asarray(dac_maps, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if even_instants.shape != (DELAY_CODES,) or odd_instants.shape != (DELAY_CODES,):
        raise ValueError(f"need {DELAY_CODES} even and odd instants, "
                         f"got {even_instants.shape} and {odd_instants.shape}")
    if dac_maps.shape != (len(SLICERS), THRESHOLD_CODES):
        raise ValueError(f"DAC maps of shape {dac_maps.shape}, not {(len(SLICERS), THRESHOLD_CODES)}")
    if offsets.shape != (len(SLICERS),):
        raise ValueError(f"{offsets.size} offsets for {len(SLICERS)} slicers")
    for name, array in (("even instants", even_instants), ("odd instants", odd_instants),
                        ("DAC maps", dac_maps), ("offsets", offsets)):
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} hold a non-finite value")

    # Same bits at every code, up to the latest instant
    latest = max(even_instants.max(), odd_instants.max() - spu)
    last = min(len(bits), int((len(waveform) - 1 - latest) // spu) + 1)
    if last <= first + 1:
        raise ValueError(f"waveform of {len(waveform)} samples holds no bit at every delay code")

    # delay scan
    worst = np.empty(DELAY_CODES)
    for code in range(DELAY_CODES):
        instants = bit_instants(even_instants[code], odd_instants[code], spu, len(bits))
        openings = dfe_openings(sample_bits(waveform, bits, instants, first, last))
        worst[code] = min(opening.half for opening in openings.values())
    delay_code = centre_delay_code(worst)

    # thresholds at the chosen delay
    instants = bit_instants(even_instants[delay_code], odd_instants[delay_code], spu, len(bits))
    samples = sample_bits(waveform, bits, instants, first, last)
    openings = dfe_openings(samples)
    codes = tuple(int(np.argmin(np.abs(dac_maps[s] + offsets[s] - openings[name].centre)))
                  for s, name in enumerate(SLICERS))
    references = dac_maps[np.arange(len(SLICERS)), codes]

    return Training(delay_code=delay_code, threshold_codes=codes,
                    eye_height=dfe_eye_height(samples),
                    decision_margin=samples_margin(samples, references, offsets),
                    worst_half_opening=worst, openings=openings)
