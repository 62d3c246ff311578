"""Statistical eye: conditional histograms, extreme-value tails, analytic noise and jitter."""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr, ndtri

TARGET = 1e-12
SLICER_COUNT = 4

# sampled values are whole quanta of 0.1 uV, and bin edges fall on whole quanta
QUANTA_PER_VOLT = 10_000_000
QUANTUM = 1 / QUANTA_PER_VOLT

# tail fit region, as a share of the class beyond a level
TAIL_START = 0.05
TAIL_LEAST_COUNT = 8
TAIL_LEAST_LEVELS = 4
# singular values of the fit below this share of the largest count as lost rank
TAIL_RCOND = 1e-9
# the fitted tail is carried down to this share
TAIL_FLOOR = 1e-30
# a fitted tail may hold at most this share of its class past the end of the grid, in the last bin
TAIL_PAST_GRID = 1e-3 * TARGET
NOISE_SPAN = 10.0
JITTER_SPAN = 8.5


def q_factor(rate=TARGET):
    """Gaussian Q at an error ratio (7.03 at 1e-12)."""
    return float(-ndtri(rate))


def to_quanta(values):
    """Values in volts as whole quanta (int64), nearest quantum; integer arrays are taken as quanta already."""
    values = np.asarray(values)
    if np.issubdtype(values.dtype, np.integer):
        return values.astype(np.int64)
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise ValueError("sampled values hold a non-finite value")
    if values.size and np.abs(values).max() >= 2.0 ** 52 * QUANTUM:
        raise ValueError(f"sampled value {np.abs(values).max():.4g} V is too large to count in quanta")
    return np.rint(values * QUANTA_PER_VOLT).astype(np.int64)


def _whole_quanta(volts, name):
    quanta = volts * QUANTA_PER_VOLT
    whole = round(quanta)
    if not abs(quanta - whole) <= 1e-3:
        raise ValueError(f"grid {name} {volts!r} V is not a whole number of {QUANTUM * 1e6:.1f} uV quanta")
    return int(whole)


@dataclass(frozen=True)
class Grid:
    """Uniform voltage bins; bin k spans origin + k step to origin + (k + 1) step.

    Origin and step are whole quanta. A value on an edge between two bins belongs to the upper one.
    """

    origin: float
    step: float
    bins: int

    def __post_init__(self):
        if not (np.isfinite(self.origin) and self.step > 0 and self.bins >= 2):
            raise ValueError(f"voltage grid {self.origin}, {self.step}, {self.bins} is not usable")
        if _whole_quanta(self.step, "step") < 1:
            raise ValueError(f"grid step {self.step} V is below one quantum")
        _whole_quanta(self.origin, "origin")

    @property
    def origin_quanta(self):
        return _whole_quanta(self.origin, "origin")

    @property
    def step_quanta(self):
        return _whole_quanta(self.step, "step")

    @property
    def centres(self):
        return self.origin + (np.arange(self.bins) + 0.5) * self.step

    @property
    def edges(self):
        return self.origin + np.arange(self.bins + 1) * self.step

    def index(self, values):
        """Bin of each value, in volts or in whole quanta; integer floor division, so no rounding picks it."""
        values = to_quanta(values)
        origin, step = self.origin_quanta, self.step_quanta
        if values.size == 0:
            return np.zeros(values.shape, dtype=np.int64)
        low, high = values.min(), values.max()
        if not (low >= origin and high < origin + self.bins * step):
            raise ValueError(f"sampled values {low * QUANTUM:.4g} to {high * QUANTUM:.4g} V fall outside the grid "
                             f"{self.origin:.4g} to {self.edges[-1]:.4g} V")
        return (values - origin) // step


# histograms

class Histograms:
    """Counts of sampled values for every instant, slicer and sent bit.

    counts[r, s, b, k] holds the bits of slicer s (e+ e- o+ o-) whose sent value is b, sampled at
    instant r, that fell in voltage bin k.
    """

    def __init__(self, grid, instants):
        self.grid = grid
        self.instants = int(instants)
        if self.instants < 1:
            raise ValueError("no sampling instants")
        self.counts = np.zeros((self.instants, SLICER_COUNT, 2, grid.bins), dtype=np.int64)

    def add(self, values, slicer, bits):
        """values[m, r] of bit m at instant r, all decided by one slicer, with their sent values.

        Values are in volts, or in whole quanta when of an integer type.
        """
        values = np.asarray(values)
        bits = np.asarray(bits)
        if values.ndim != 2 or values.shape[1] != self.instants:
            raise ValueError(f"values of shape {values.shape} for {self.instants} instants")
        if bits.shape != (values.shape[0],) or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("one sent bit of 0 or 1 is needed for each row of values")
        if slicer not in range(SLICER_COUNT):
            raise ValueError(f"slicer {slicer} is not one of 0 to 3")
        bins = self.grid.bins
        flat = self.grid.index(values)
        flat += (bits.astype(np.int64) * bins)[:, None]
        flat += (np.arange(self.instants, dtype=np.int64) * (2 * bins))[None, :]
        counts = np.bincount(flat.ravel(), minlength=self.instants * 2 * bins)
        self.counts[:, slicer] += counts.reshape(self.instants, 2, bins)

    def cropped(self, margin):
        """The same counts on the occupied bins and `margin` volts either side, where tails may run."""
        occupied = np.flatnonzero(self.counts.reshape(-1, self.grid.bins).any(axis=0))
        if occupied.size == 0:
            raise ValueError("no samples in the histograms")
        extra = int(np.ceil(margin / self.grid.step))
        low = max(occupied[0] - extra, 0)
        high = min(occupied[-1] + 1 + extra, self.grid.bins)
        grid = Grid((self.grid.origin_quanta + low * self.grid.step_quanta) * QUANTUM, self.grid.step, high - low)
        result = Histograms(grid, self.instants)
        result.counts = np.ascontiguousarray(self.counts[..., low:high])
        return result


# extreme-value tails

def _tail_fits(position, target, weight, degree):
    """Weighted least-squares polynomials of many tails at once, as (a, b, c) rows of a z^2 + b z + c.

    position, target and weight are (tails, points), weight 0 on unused points. Each row's abscissae
    are centred and scaled to z from -1 to 1, and returned with the centre and half-span. The solve
    goes through the singular values of the weighted design, and a row with fewer independent
    columns than degree + 1 is an error.
    """
    used = weight > 0
    if np.any(used.sum(axis=1) <= degree):
        raise ValueError(f"a tail fit of degree {degree} has too few points")
    low = np.where(used, position, np.inf).min(axis=1)
    high = np.where(used, position, -np.inf).max(axis=1)
    centre, half = (low + high) / 2, (high - low) / 2
    if np.any(half <= 0):
        raise ValueError("a tail fit has all its points at one level")
    z = np.where(used, (position - centre[:, None]) / half[:, None], 0.0)
    root = np.sqrt(weight)
    columns = [z * z, z, np.ones_like(z)][2 - degree:]
    design = root[..., None] * np.stack(columns, axis=-1)
    u, singular, vt = np.linalg.svd(design, full_matrices=False)
    rank = (singular > TAIL_RCOND * singular[:, :1]).sum(axis=1)
    if np.any(rank <= degree):
        raise ValueError(f"a tail fit of degree {degree} has rank {rank.min()} of {degree + 1}")
    projected = np.einsum("npk,np->nk", u, root * target) / singular
    coefficients = np.zeros((len(target), 3))
    coefficients[:, 2 - degree:] = np.einsum("nkj,nk->nj", vt, projected)
    return coefficients, centre, half


def _counts(counts):
    counts = np.asarray(counts)
    if counts.ndim < 1 or counts.shape[-1] < 2:
        raise ValueError(f"histogram of shape {counts.shape} has no bins")
    if not (np.issubdtype(counts.dtype, np.integer) or np.issubdtype(counts.dtype, np.floating)):
        raise ValueError(f"histogram counts of type {counts.dtype} are not numbers")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise ValueError("histogram counts are not finite and non-negative")
    return counts


def separated_levels(points):
    """How many of the marked bins (last axis) lie at least two bins apart, counted from the low end.

    A run of L adjacent bins counts (L + 1) // 2, so a level that one sample splits across a bin
    edge still counts once.
    """
    points = np.asarray(points, dtype=bool)
    index = np.arange(points.shape[-1])
    starts = points & ~np.concatenate([np.zeros(points.shape[:-1] + (1,), dtype=bool), points[..., :-1]], axis=-1)
    run_start = np.maximum.accumulate(np.where(starts, index, 0), axis=-1)
    return (points & ((index - run_start) % 2 == 0)).sum(axis=-1)


def extend_upper_tails(counts):
    """Probability mass on each bin, with the upper tail carried on by the extreme-value fit.

    The fit is that of Hybrid Statistical and Time-Domain Simulation Methodology for High-speed
    Links, Section III.C, equations 6 and 7: ln(-ln(P(X < x))) as a second-order polynomial in x.
    counts has bins on its last axis. The fit points are the upper edges of the occupied bins, each
    a sampled level, from where at most TAIL_START of the class lies above down to the deepest edge
    that still has TAIL_LEAST_COUNT samples above it, the join. A histogram with fewer than
    TAIL_LEAST_LEVELS separated levels among them (separated_levels) keeps its sampled tail, which
    ends at its largest sample, as a bounded sum of a few crosstalk steps should. Beyond the join of
    any other the sampled tail is replaced by the fitted one, scaled to meet it there. A fitted tail
    that still holds more than TAIL_PAST_GRID at the end of the grid is an error, and what it holds
    up to that goes to the last bin.
    """
    counts = _counts(counts)
    shape = counts.shape
    bins = shape[-1]
    counts = counts.reshape(-1, bins)
    if np.issubdtype(counts.dtype, np.integer):
        counts = counts.astype(np.int64)
    else:
        counts = counts.astype(float)

    # count above each bin edge, summed from the far end in a fixed order
    above = np.zeros((len(counts), bins + 1), dtype=counts.dtype)
    above[:, :-1] = np.cumsum(counts[:, ::-1], axis=1)[:, ::-1]
    totals = above[:, 0]
    if np.any(totals <= 0):
        raise ValueError("an empty histogram has no tail")
    pmf = counts / totals[:, None]
    share = above / totals[:, None]

    top_of_occupied = np.zeros(above.shape, dtype=bool)
    top_of_occupied[:, 1:] = counts > 0
    points = top_of_occupied & (above <= TAIL_START * totals[:, None]) & (above >= TAIL_LEAST_COUNT)
    usable = np.flatnonzero(separated_levels(points) >= TAIL_LEAST_LEVELS)
    if usable.size == 0:
        return pmf.reshape(shape)

    # points packed to the front of each row
    chosen = points[usable]
    width = int(chosen.sum(axis=1).max())
    order = np.argsort(~chosen, axis=1, kind="stable")[:, :width]
    valid = np.take_along_axis(chosen, order, axis=1)
    position = order.astype(float)
    level_share = np.where(valid, np.take_along_axis(share[usable], order, axis=1), 0.5)
    target = np.log(-np.log1p(-level_share))

    # Each point is weighted by the samples beyond it, the inverse of the variance of its
    # logarithm, so the few deepest samples do not bend the fit.
    weight = np.where(valid, np.take_along_axis(above[usable], order, axis=1), 0).astype(float)
    quadratic, centre, half = _tail_fits(position, target, weight, 2)
    line, _, _ = _tail_fits(position, target, weight, 1)
    join = (centre + half).round().astype(np.int64)

    # At the join (z = 1) the quadratic has value a + b + c and slope 2a + b. Where it curves down
    # (a <= 0) it goes on past the join. Where it curves up it would turn back, so the tail goes on
    # from the quadratic's value at the join along the slope of the weighted straight line through
    # the same points: the value is continuous at the join and the slope is not. At a = 0 the
    # quadratic is that line, so the two rules meet.
    a, b, c = quadratic.T
    curved = a <= 0
    value = a + b + c
    slope = np.where(curved, 2 * a + b, line[:, 1])
    bend = np.where(curved, a, 0.0)

    # The targets fall from level to level, so either slope is negative. One that is not comes
    # from a fault upstream and must not pass as a tail.
    if np.any(~(slope < 0)):
        raise ValueError("a tail fit does not fall at its join")

    # fitted share above every edge from the join on, scaled to meet the sampled share there
    past = np.maximum(np.arange(bins + 1)[None, :] - join[:, None], 0) / half[:, None]
    exponent = np.clip(value[:, None] + slope[:, None] * past + bend[:, None] * past * past, -745.0, 700.0)
    fitted = -np.expm1(-np.exp(exponent))
    fitted *= (share[usable, join] / fitted[:, 0])[:, None]
    fitted[fitted < TAIL_FLOOR] = 0.0
    if np.any(fitted[:, -1] > TAIL_PAST_GRID):
        row = int(np.argmax(fitted[:, -1]))
        raise ValueError(f"a fitted tail still holds {fitted[row, -1]:.3g} of its class at the end of the "
                         f"grid, {bins - join[row]} bins past its join")
    tail = fitted[:, :-1] - fitted[:, 1:]
    tail[:, -1] += fitted[:, -1]
    beyond_join = np.arange(bins)[None, :] >= join[:, None]
    pmf[usable] = np.where(beyond_join, tail, pmf[usable])
    return pmf.reshape(shape)


def extend_lower_tails(counts):
    return extend_upper_tails(np.asarray(counts)[..., ::-1])[..., ::-1]


def extend_class_tails(counts):
    """Each slicer's ones with their lower tail extended and its zeros with their upper tail.

    counts[..., b, k] as in Histograms; the result is a probability mass of the same shape.
    """
    counts = _counts(counts)
    if counts.ndim < 2 or counts.shape[-2] != 2:
        raise ValueError("need the ones and zeros of each class")
    pmf = np.empty(counts.shape, dtype=float)
    pmf[..., 0, :] = extend_upper_tails(counts[..., 0, :])
    pmf[..., 1, :] = extend_lower_tails(counts[..., 1, :])
    return pmf


# noise and jitter

def gaussian_cdf(u, sigma):
    """P(n < u) for zero-mean Gaussian noise; sigma = 0 is a step with 1/2 on it."""
    u = np.asarray(u, dtype=float)
    if sigma < 0 or not np.isfinite(sigma):
        raise ValueError(f"noise sigma {sigma} is not usable")
    if sigma == 0:
        return np.where(u > 0, 1.0, np.where(u < 0, 0.0, 0.5))
    return ndtr(u / sigma)


def jitter_weights(step, sigma):
    """Share of a Gaussian sampling instant that falls nearest each neighbouring grid instant.

    The sampled value is taken as constant over each grid instant's own step, so an ideal edge
    lies halfway between two instants and the weights give its exact Gaussian tail.
    """
    if not step > 0:
        raise ValueError(f"time step {step} is not positive")
    if sigma < 0 or not np.isfinite(sigma):
        raise ValueError(f"jitter sigma {sigma} is not usable")
    if sigma == 0:
        return np.ones(1)
    reach = int(np.ceil(JITTER_SPAN * sigma / step))
    offsets = np.arange(-reach, reach + 1) * step
    return gaussian_cdf(offsets + step / 2, sigma) - gaussian_cdf(offsets - step / 2, sigma)


def apply_jitter(values, weights, axis=0):
    """Weighted sum over neighbouring instants; the result loses len(weights) // 2 at each end."""
    values = np.moveaxis(np.asarray(values, dtype=float), axis, 0)
    reach = len(weights) // 2
    count = values.shape[0] - 2 * reach
    if count < 1:
        raise ValueError(f"{values.shape[0]} instants are too few for jitter reaching {reach} each way")
    out = np.zeros((count,) + values.shape[1:])
    for i, weight in enumerate(weights):
        out += weight * values[i:i + count]
    return np.moveaxis(out, 0, axis)


def error_ratios(pmf, grid, thresholds, sigma):
    """(ones read as 0, zeros read as 1) at each slicer's threshold, with Gaussian input noise.

    pmf[..., s, b, k] as from extend_class_tails; thresholds[s] in volts.
    """
    pmf = np.asarray(pmf, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if pmf.ndim < 3 or pmf.shape[-1] != grid.bins:
        raise ValueError(f"distributions of shape {pmf.shape} are not on a grid of {grid.bins} bins")
    if thresholds.shape != (pmf.shape[-3],):
        raise ValueError(f"{thresholds.size} thresholds for {pmf.shape[-3]} slicers")
    below = gaussian_cdf(thresholds[:, None] - grid.centres[None, :], sigma)
    above = gaussian_cdf(grid.centres[None, :] - thresholds[:, None], sigma)
    ones = np.einsum("...sk,sk->...s", pmf[..., 1, :], below)
    zeros = np.einsum("...sk,sk->...s", pmf[..., 0, :], above)
    return ones, zeros


def noisy_pmf(pmf, grid, sigma):
    """The binned distribution of X + n, Gaussian noise added analytically bin by bin."""
    pmf = np.asarray(pmf, dtype=float)
    if sigma == 0:
        return pmf.copy()
    reach = int(np.ceil(NOISE_SPAN * sigma / grid.step))
    offsets = np.arange(-reach, reach + 1) * grid.step
    kernel = gaussian_cdf(offsets + grid.step / 2, sigma) - gaussian_cdf(offsets - grid.step / 2, sigma)
    flat = pmf.reshape(-1, pmf.shape[-1])
    spread = np.empty_like(flat)
    for row, values in enumerate(flat):
        full = np.convolve(values, kernel)
        spread[row] = full[reach:reach + flat.shape[1]]

        # noise that carries mass past either end of the grid stays in the end bins
        spread[row, 0] += full[:reach].sum()
        spread[row, -1] += full[reach + flat.shape[1]:].sum()
    return spread.reshape(pmf.shape)


def _fraction(inside, outside, rate):
    """How far from an open point towards a closed neighbour the tail passes rate.

    Log interpolation between the two; a point with no probability at all stands for a step
    halfway to its neighbour.
    """
    if inside <= 0:
        return 0.5
    return float((np.log(rate) - np.log(inside)) / (np.log(outside) - np.log(inside)))


def opening(pmf_ones, pmf_zeros, grid, sigma, rate=TARGET):
    """Vertical opening (V) at an error ratio: lowest level of the ones less highest of the zeros.

    Negative where the two tails overlap.
    """
    ones = noisy_pmf(pmf_ones, grid, sigma)
    zeros = noisy_pmf(pmf_zeros, grid, sigma)
    if ones.shape != (grid.bins,) or zeros.shape != (grid.bins,):
        raise ValueError("need one distribution of ones and one of zeros on the grid")

    # shares below and above each bin edge, each summed from its own far end
    below = np.concatenate([[0.0], np.cumsum(ones)])
    above = np.concatenate([np.cumsum(zeros[::-1])[::-1], [0.0]])

    past = np.flatnonzero(below > rate)
    if past.size == 0 or past[0] == 0:
        raise ValueError("the ones do not reach the error ratio inside the grid")
    k = past[0]
    ones_level = grid.origin + (k - 1 + _fraction(below[k - 1], below[k], rate)) * grid.step

    past = np.flatnonzero(above > rate)
    if past.size == 0 or past[-1] == grid.bins:
        raise ValueError("the zeros do not reach the error ratio inside the grid")
    k = past[-1]
    zeros_level = grid.origin + (k + 1 - _fraction(above[k + 1], above[k], rate)) * grid.step
    return float(ones_level - zeros_level)


def open_width(ratios, step, centre, rate=TARGET):
    """Width (s) of the run of instants around `centre` whose error ratio stays at or below rate.

    ratios[r] is the worse of the two error ratios at instant r, step apart. Zero when the centre
    itself is closed.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or not 0 <= centre < ratios.size:
        raise ValueError(f"centre {centre} is not one of {ratios.size} instants")
    if not np.all(np.isfinite(ratios)):
        raise ValueError("error ratios hold a non-finite value")
    if ratios[centre] > rate:
        return 0.0
    right = centre
    while right + 1 < ratios.size and ratios[right + 1] <= rate:
        right += 1
    left = centre
    while left > 0 and ratios[left - 1] <= rate:
        left -= 1
    if left == 0 or right == ratios.size - 1:
        raise ValueError("the eye stays open to the end of the instants scanned")
    high = right + _fraction(ratios[right], ratios[right + 1], rate)
    low = left - _fraction(ratios[left], ratios[left - 1], rate)
    return float((high - low) * step)
