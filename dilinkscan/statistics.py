"""Statistical eye: conditional histograms, extreme-value tails, analytic noise and jitter."""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr, ndtri

TARGET = 1e-12
SLICER_COUNT = 4

# tail fit region, as a share of the class beyond a level
TAIL_START = 0.05
TAIL_LEAST_COUNT = 8
TAIL_LEAST_POINTS = 4
# the fitted tail is carried down to this share, and what lies beyond goes to the grid's last bin
TAIL_FLOOR = 1e-30
NOISE_SPAN = 10.0
JITTER_SPAN = 8.5


def q_factor(rate=TARGET):
    """Gaussian Q at an error ratio (7.03 at 1e-12)."""
    return float(-ndtri(rate))


@dataclass(frozen=True)
class Grid:
    """Uniform voltage bins; bin k spans origin + k step to origin + (k + 1) step."""

    origin: float
    step: float
    bins: int

    def __post_init__(self):
        if not (np.isfinite(self.origin) and self.step > 0 and self.bins >= 2):
            raise ValueError(f"voltage grid {self.origin}, {self.step}, {self.bins} is not usable")

    @property
    def centres(self):
        return self.origin + (np.arange(self.bins) + 0.5) * self.step

    @property
    def edges(self):
        return self.origin + np.arange(self.bins + 1) * self.step

    def index(self, values):
        values = np.asarray(values)
        low, high = values.min(), values.max()
        if not (low >= self.origin and high < self.origin + self.bins * self.step):
            raise ValueError(f"sampled values {low:.4g} to {high:.4g} V fall outside the grid "
                             f"{self.origin:.4g} to {self.edges[-1]:.4g} V")
        index = ((values - values.dtype.type(self.origin)) * values.dtype.type(1 / self.step)).astype(np.int32)

        # single-precision rounding can carry a value just under the top edge into the next bin
        return np.minimum(index, self.bins - 1, out=index)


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
        """values[m, r] of bit m at instant r, all decided by one slicer, with their sent values."""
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
        flat += (bits.astype(np.int32) * bins)[:, None]
        flat += (np.arange(self.instants, dtype=np.int32) * (2 * bins))[None, :]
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
        grid = Grid(self.grid.origin + low * self.grid.step, self.grid.step, high - low)
        result = Histograms(grid, self.instants)
        result.counts = np.ascontiguousarray(self.counts[..., low:high])
        return result


# extreme-value tails

def gumbel_survival(coefficients, x):
    """P(X >= x) from ln(-ln(P(X < x))) = a x^2 + b x + c.

    Hybrid Statistical and Time-Domain Simulation Methodology for High-speed Links, Section III.C,
    equations 6 and 7: a Gumbel distribution with a second-order polynomial in its exponent.
    """
    a, b, c = coefficients
    x = np.asarray(x, dtype=float)
    exponent = np.clip(a * x * x + b * x + c, -745.0, 700.0)
    return -np.expm1(-np.exp(exponent))


def _solve_fits(z, target, weight):
    """Weighted least-squares quadratics and straight lines of many tails at once, as (a, b, c) rows."""
    power = [weight]
    for _ in range(4):
        power.append(power[-1] * z)
    s = [values.sum(axis=1) for values in power]
    r = [(values * target).sum(axis=1) for values in power[:3]]
    normal = np.stack([np.stack([s[4], s[3], s[2]], -1), np.stack([s[3], s[2], s[1]], -1),
                       np.stack([s[2], s[1], s[0]], -1)], -2)
    right = np.stack([r[2], r[1], r[0]], -1)
    quadratic = np.full(right.shape, np.nan)
    line = np.full(right.shape, np.nan)
    for rows, out in ((slice(0, 3), quadratic), (slice(1, 3), line)):
        matrix = normal[:, rows, rows]
        size = matrix.shape[-1]
        scale = np.abs(matrix).max(axis=(1, 2))
        solvable = np.abs(np.linalg.det(matrix)) > 1e-9 * scale ** size
        if np.any(solvable):
            out[solvable, 3 - size:] = np.linalg.solve(matrix[solvable], right[solvable, rows][..., None])[..., 0]
    line[:, 0] = 0.0
    return quadratic, line


def extend_upper_tails(counts):
    """Probability mass on each bin, with the upper tail carried on by the extreme-value fit.

    counts has bins on its last axis. Beyond the deepest level that still has TAIL_LEAST_COUNT
    samples above it, the sampled tail is replaced by the fitted one, scaled to meet it there.
    A fit that would not fall away (rising ln(-ln P) or too few distinct levels) leaves that
    histogram's tail as it was sampled, which ends at its largest sample.
    """
    counts = np.asarray(counts)
    shape = counts.shape
    counts = counts.reshape(-1, shape[-1]).astype(float)
    bins = shape[-1]
    totals = counts.sum(axis=1)
    if np.any(totals <= 0):
        raise ValueError("an empty histogram has no tail")
    pmf = counts / totals[:, None]

    # share above each bin's upper edge; the fit points are occupied bins, at their upper edge
    beyond = np.cumsum(pmf[:, :0:-1], axis=1)[:, ::-1]
    beyond = np.concatenate([beyond, np.zeros((len(pmf), 1))], axis=1)
    points = (counts > 0) & (beyond <= TAIL_START) & (beyond * totals[:, None] >= TAIL_LEAST_COUNT)
    usable = np.flatnonzero(points.sum(axis=1) >= TAIL_LEAST_POINTS)
    if usable.size == 0:
        return pmf.reshape(shape)

    # levels in units of the fitted span, 0 at the deepest point
    chosen = points[usable]
    position = np.arange(1, bins + 1, dtype=float)
    join = np.where(chosen, position, 0).max(axis=1).astype(int)
    first = np.where(chosen, position, np.inf).min(axis=1)
    span = np.maximum(join - first, 1.0)
    z = (position[None, :] - join[:, None]) / span[:, None]
    share = np.where(chosen, beyond[usable], 0.5)
    target = np.where(chosen, np.log(-np.log1p(-share)), 0.0)

    # Each point is weighted by the samples beyond it, the inverse of the variance of its
    # logarithm, so the few deepest samples do not bend the fit.
    weight = np.where(chosen, beyond[usable] * totals[usable, None], 0.0)
    quadratic, line = _solve_fits(np.where(chosen, z, 0.0), target, weight)

    # The polynomial must fall from the join onwards, so a <= 0 and b < 0 there; a quadratic
    # that turns up gives way to the straight Gumbel line.
    good = np.isfinite(quadratic).all(axis=1) & (quadratic[:, 0] <= 0) & (quadratic[:, 1] < 0)
    fit = np.where(good[:, None], quadratic, line)
    falls = np.isfinite(fit).all(axis=1) & (fit[:, 1] < 0)
    usable, fit, join, span = usable[falls], fit[falls], join[falls], span[falls]
    if usable.size == 0:
        return pmf.reshape(shape)

    # fitted share above every bin edge past the join, scaled to meet the sampled share there
    edges = np.arange(bins + 1)
    level = np.maximum(edges[None, :] - join[:, None], 0) / span[:, None]
    fitted = gumbel_survival(fit.T[:, :, None], level)
    fitted *= (beyond[usable, join - 1] / fitted[:, 0])[:, None]
    fitted[fitted < TAIL_FLOOR] = 0.0
    tail = fitted[:, :-1] - fitted[:, 1:]
    tail[:, -1] += fitted[:, -1]
    past = edges[None, :-1] >= join[:, None]
    pmf[usable] = np.where(past, tail, pmf[usable])
    return pmf.reshape(shape)


def extend_lower_tails(counts):
    return extend_upper_tails(np.asarray(counts)[..., ::-1])[..., ::-1]


def extend_class_tails(counts):
    """Each slicer's ones with their lower tail extended and its zeros with their upper tail.

    counts[..., b, k] as in Histograms; the result is a probability mass of the same shape.
    """
    counts = np.asarray(counts)
    if counts.shape[-2] != 2:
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
