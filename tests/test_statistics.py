import numpy as np
import pytest

from scipy.special import ndtr

from dilinkscan import statistics as st

Q = st.q_factor()


def delta_pmf(grid, level):
    pmf = np.zeros(grid.bins)
    pmf[grid.index(np.array([level]))[0]] = 1.0
    return pmf


def sampled_pmf(grid, values, side):
    counts = np.bincount(grid.index(values), minlength=grid.bins)
    extend = st.extend_upper_tails if side == "upper" else st.extend_lower_tails
    return extend(counts[None, :])[0]


def level_at(pmf, grid, rate, side):
    """Grid edge where the extended tail on one side reaches rate."""
    if side == "upper":
        share = np.cumsum(pmf[::-1])[::-1]
        return grid.edges[np.flatnonzero(share > rate)[-1] + 1]
    share = np.cumsum(pmf)
    return grid.edges[np.flatnonzero(share > rate)[0]]


def test_q_factor_at_1e12():
    assert Q == pytest.approx(7.034, abs=1e-3)


def test_noise_alone_takes_21_mv_from_each_side():
    grid = st.Grid(-0.2, 0.1e-3, 4000)
    height = st.opening(delta_pmf(grid, 0.05005), delta_pmf(grid, -0.04995), grid, 3e-3)
    half = (0.1 - height) / 2
    assert half == pytest.approx(21.1e-3, rel=0.02)


def test_noise_opening_scales_with_sigma_and_sides_are_not_swapped():
    grid = st.Grid(-0.2, 0.1e-3, 4000)
    ones, zeros = delta_pmf(grid, 0.08005), delta_pmf(grid, -0.07995)
    wide = st.opening(ones, zeros, grid, 6e-3)
    assert (0.16 - wide) / 2 == pytest.approx(2 * Q * 3e-3, rel=0.02)
    assert st.opening(zeros, ones, grid, 3e-3) < -0.1


def test_no_noise_opening_is_the_sampled_one():
    grid = st.Grid(-0.2, 0.1e-3, 4000)
    height = st.opening(delta_pmf(grid, 0.05005), delta_pmf(grid, -0.03995), grid, 0.0)
    assert height == pytest.approx(0.09, abs=0.11e-3)


def ideal_edge_ratios(step, half_width, span):
    """Error ratio of an eye whose every bit switches at both ends: 0 inside, 1/2 outside."""
    instants = np.arange(-span, span + 1)
    return np.where(np.abs(instants) <= half_width, 0.0, 0.5), span


def test_jitter_on_an_ideal_edge_costs_14_ps():
    step = 1e-12
    ratios, centre = ideal_edge_ratios(step, 20, 60)
    clean = st.open_width(ratios, step, centre)
    assert clean == pytest.approx(41e-12)
    weights = st.jitter_weights(step, 1e-12)
    jittered = st.apply_jitter(ratios, weights)
    width = st.open_width(jittered, step, centre - len(weights) // 2)
    assert clean - width == pytest.approx(14.06e-12, rel=0.02)


def test_jitter_weights_sum_to_one_and_scale():
    for sigma in (0.5e-12, 1e-12, 2e-12):
        weights = st.jitter_weights(1e-12, sigma)
        assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    ratios, centre = ideal_edge_ratios(1e-12, 30, 80)
    costs = []
    for sigma in (1e-12, 2e-12):
        weights = st.jitter_weights(1e-12, sigma)
        costs.append(61e-12 - st.open_width(st.apply_jitter(ratios, weights), 1e-12, centre - len(weights) // 2))
    assert costs[1] / costs[0] == pytest.approx(2.0, rel=0.03)
    assert np.array_equal(st.jitter_weights(1e-12, 0.0), [1.0])


def test_width_edges_found_on_each_side():
    ratios = np.full(41, 0.5)
    ratios[12:30] = 0.0
    assert st.open_width(ratios, 1e-12, 20) == pytest.approx(18e-12)
    assert st.open_width(ratios[::-1], 1e-12, 20) == pytest.approx(18e-12)
    assert st.open_width(ratios, 1e-12, 5) == 0.0


def test_width_open_to_the_end_of_the_scan_fails():
    with pytest.raises(ValueError, match="open to the end"):
        st.open_width(np.zeros(21), 1e-12, 10)


def test_tail_fit_lands_near_the_gaussian_1e12_point():
    # the quadratic only approximates a Gaussian tail, which it overstates by 1 to 3 %
    grid = st.Grid(-12.0, 0.01, 2400)
    samples = np.random.default_rng(11).normal(0.0, 1.0, 1_000_000)
    upper = level_at(sampled_pmf(grid, samples, "upper"), grid, 1e-12, "upper")
    lower = level_at(sampled_pmf(grid, samples, "lower"), grid, 1e-12, "lower")
    assert upper == pytest.approx(Q, rel=0.03)
    assert lower == pytest.approx(-Q, rel=0.03)
    assert samples.max() < 5.5


def test_tail_fit_lands_on_the_gumbel_1e12_point():
    # expected counts of a Gumbel distribution, whose tail is exactly the fitted form with a = 0
    grid = st.Grid(-5.0, 0.02, 2500)
    below = np.exp(-np.exp(-grid.edges))
    counts = np.diff(below) * 1_000_000
    known = -np.log(-np.log1p(-1e-12))
    pmf = st.extend_upper_tails(counts[None, :])[0]
    assert level_at(pmf, grid, 1e-12, "upper") == pytest.approx(known, rel=0.02)
    assert level_at(st.extend_lower_tails(counts[None, ::-1])[0], grid, 1e-12, "lower") == pytest.approx(
        grid.edges[0] + grid.edges[-1] - known, abs=0.5)


def test_tail_keeps_its_mass():
    grid = st.Grid(-12.0, 0.01, 2400)
    samples = np.random.default_rng(2).normal(0.0, 1.0, 200_000)
    pmf = sampled_pmf(grid, samples, "upper")
    assert pmf.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.all(pmf >= 0)


def test_bounded_histogram_keeps_its_sampled_tail():
    grid = st.Grid(-1.0, 0.01, 200)
    counts = np.zeros(grid.bins)
    counts[[80, 120]] = [500, 500]
    pmf = st.extend_upper_tails(counts[None, :])[0]
    assert np.array_equal(np.flatnonzero(pmf), [80, 120])


def test_histograms_count_by_slicer_bit_and_instant():
    grid = st.Grid(0.0, 0.01, 100)
    histograms = st.Histograms(grid, 2)
    histograms.add(np.array([[0.105, 0.205], [0.305, 0.405]], dtype=np.float32), 2, np.array([1, 0]))
    assert histograms.counts.sum() == 4
    assert histograms.counts[0, 2, 1, 10] == 1
    assert histograms.counts[1, 2, 1, 20] == 1
    assert histograms.counts[0, 2, 0, 30] == 1
    assert histograms.counts[1, 2, 0, 40] == 1
    cropped = histograms.cropped(0.05)
    assert cropped.grid.origin == pytest.approx(0.05)
    assert cropped.counts.sum() == 4


def test_error_ratios_at_a_threshold():
    grid = st.Grid(-0.2, 0.1e-3, 4000)
    pmf = np.zeros((4, 2, grid.bins))
    pmf[:, 1] = delta_pmf(grid, 0.03005)
    pmf[:, 0] = delta_pmf(grid, -0.01995)
    ones, zeros = st.error_ratios(pmf, grid, np.array([0.0, 0.0, 0.01, -0.01]), 0.01)
    assert ones[0] == pytest.approx(st.gaussian_cdf(-0.03005, 0.01), rel=1e-6)
    assert zeros[0] == pytest.approx(st.gaussian_cdf(-0.01995, 0.01), rel=1e-6)
    assert ones[2] > ones[0] > ones[3]
    assert zeros[2] < zeros[0] < zeros[3]


@pytest.mark.parametrize("values", [np.array([[0.5, 2.0]]), np.array([[np.nan, 0.5]]), np.array([[0.5, -0.1]])])
def test_values_off_the_grid_fail(values):
    histograms = st.Histograms(st.Grid(0.0, 0.01, 100), 2)
    with pytest.raises(ValueError):
        histograms.add(values, 0, np.array([1]))


def test_garbled_classes_fail():
    histograms = st.Histograms(st.Grid(0.0, 0.01, 100), 2)
    with pytest.raises(ValueError):
        histograms.add(np.array([[0.5, 0.5]]), 4, np.array([1]))
    with pytest.raises(ValueError):
        histograms.add(np.array([[0.5, 0.5]]), 0, np.array([2]))
    with pytest.raises(ValueError):
        histograms.add(np.array([0.5, 0.5]), 0, np.array([1]))
    with pytest.raises(ValueError):
        st.extend_upper_tails(np.zeros((1, 10)))
    with pytest.raises(ValueError):
        st.Grid(0.0, 0.0, 10)


def test_value_on_a_bin_edge_goes_to_the_upper_bin():
    grid = st.Grid(-0.175, 0.5e-3, 2450)
    edge = 5_000_000
    assert grid.index(np.array([edge - 1, edge, edge + 4999, edge + 5000])).tolist() == [1349, 1350, 1350, 1351]
    # volts go to the nearest quantum first, so a sum that misses 0.3 V in its last bit still lands on it
    assert grid.index(np.array([0.5, 0.1 + 0.2, 0.3, 0.3 - 1e-12])).tolist() == [1350, 950, 950, 950]
    with pytest.raises(ValueError, match="quanta"):
        st.Grid(0.0, 0.25e-7, 10)


def isi_counts(grid, count, seed, centre):
    """Bounded ISI of twelve decaying taps on a level, in whole quanta."""
    taps = 20e-3 * 0.55 ** np.arange(12)
    signs = np.random.default_rng(seed).choice([-1, 1], (count, taps.size))
    values = st.to_quanta(centre + signs @ taps)
    return np.bincount(grid.index(values), minlength=grid.bins)


def one_sample_moves(counts, bins):
    """Each way of moving one sample from a bin in `bins` to the bin on either side."""
    for k in bins:
        for side in (-1, 1):
            if counts[k] and 0 <= k + side < len(counts):
                moved = counts.copy()
                moved[k] -= 1
                moved[k + side] += 1
                yield moved


def test_one_sample_across_a_bin_edge_moves_no_1e12_level_by_1_mv():
    grid = st.Grid(-0.3, 0.5e-3, 1200)
    ones = isi_counts(grid, 1 << 14, 5, 0.1)
    zeros = isi_counts(grid, 1 << 14, 6, -0.1)
    for sigma in (0.0, 3e-3):
        height = st.opening(st.extend_lower_tails(ones), st.extend_upper_tails(zeros), grid, sigma)
        assert 0.05 < height < 0.2

        # every bin of the tails that the fit reads or replaces
        lower = np.flatnonzero(np.cumsum(ones) <= 0.05 * ones.sum() + 1)
        upper = np.flatnonzero(np.cumsum(zeros[::-1])[::-1] <= 0.05 * zeros.sum() + 1)
        moved = [st.opening(st.extend_lower_tails(counts), st.extend_upper_tails(zeros), grid, sigma)
                 for counts in one_sample_moves(ones, lower)]
        moved += [st.opening(st.extend_lower_tails(ones), st.extend_upper_tails(counts), grid, sigma)
                  for counts in one_sample_moves(zeros, upper)]
        assert len(moved) > 40
        assert np.abs(np.array(moved) - height).max() <= 1e-3


def test_a_level_split_across_a_bin_edge_counts_once():
    # Nine crosstalk levels 10 mV apart, two neighbours' steps of up to two half swings, are
    # bounded and keep their sampled tail however one sample of a level falls beside it.
    grid = st.Grid(-0.1, 0.5e-3, 600)
    counts = np.zeros(grid.bins, dtype=np.int64)
    levels = grid.index(np.arange(-4, 5) * 0.01)
    counts[levels] = np.array([1, 4, 10, 16, 19, 16, 10, 4, 1]) * 30
    height = st.opening(delta_at(grid, 0.1), st.extend_upper_tails(counts), grid, 3e-3)
    assert np.array_equal(st.extend_upper_tails(counts), counts / counts.sum())
    for moved in one_sample_moves(counts, levels):
        assert np.array_equal(np.flatnonzero(st.extend_upper_tails(moved)), np.flatnonzero(moved))
        moved_height = st.opening(delta_at(grid, 0.1), st.extend_upper_tails(moved), grid, 3e-3)
        assert abs(moved_height - height) <= 1e-3
    assert st.separated_levels(np.array([1, 1, 0, 1, 0, 0, 1, 1, 1], dtype=bool)) == 4


def delta_at(grid, level):
    pmf = np.zeros(grid.bins)
    pmf[grid.index(np.array([level]))[0]] = 1.0
    return pmf


@pytest.mark.parametrize("sigma", [5e-3, 10e-3])
def test_fit_of_a_gaussian_tail_gives_its_q_level(sigma):
    # expected counts of 2^20 Gaussian samples; the quadratic in ln(-ln P) overstates the tail by up to 3 %
    grid = st.Grid(-0.4, 0.5e-3, 1600)
    counts = np.diff(ndtr(grid.edges / sigma)) * (1 << 20)
    upper = level_at(st.extend_upper_tails(counts[None, :])[0], grid, 1e-12, "upper")
    lower = level_at(st.extend_lower_tails(counts[None, :])[0], grid, 1e-12, "lower")
    assert upper == pytest.approx(Q * sigma, rel=0.03, abs=0.5e-3)
    assert lower == pytest.approx(-Q * sigma, rel=0.03, abs=0.5e-3)


def fitted_exponent(pmf, grid):
    """ln(-ln P(X < x)) of an extended upper tail at every edge, from its own mass."""
    share = np.concatenate([np.cumsum(pmf[::-1])[::-1], [0.0]])
    with np.errstate(divide="ignore"):
        return np.log(-np.log1p(-np.minimum(share, 0.5)))


@pytest.mark.parametrize("curve", [-0.005, 0.005])
def test_tail_goes_on_from_the_join_without_a_jump(curve):
    # Gumbel counts bent a little down or up: ln(-ln P) = -x + curve x^2 for x > 0
    grid = st.Grid(-5.0, 0.02, 2500)
    x = grid.edges
    exponent = -x + curve * np.clip(x, 0.0, None) ** 2
    counts = np.diff(np.exp(-np.exp(exponent))) * 1_000_000
    pmf = st.extend_upper_tails(counts[None, :])[0]
    above = np.concatenate([np.cumsum(counts[::-1])[::-1], [0.0]])
    join = np.flatnonzero((above >= st.TAIL_LEAST_COUNT) & np.concatenate([[False], counts > 0]))[-1]
    fitted = fitted_exponent(pmf, grid)
    sampled = fitted_exponent(counts / counts.sum(), grid)

    # the value at the join is the sampled one, and the next steps go on at about the sampled slope
    assert fitted[join] == pytest.approx(sampled[join], abs=1e-9)
    step = fitted[join + 1] - fitted[join]
    assert step == pytest.approx(sampled[join] - sampled[join - 1], rel=0.2)
    ahead = fitted[join:join + 200]
    bends = np.diff(ahead, 2)
    if curve < 0:
        assert np.all(bends < 0)
    else:
        # a tail that curves up goes on as a straight line
        assert np.allclose(bends, 0.0, atol=1e-6)

    # the two rules meet where the curve is straight
    levels = [level_at(st.extend_upper_tails((np.diff(np.exp(-np.exp(-x + bend * np.clip(x, 0.0, None) ** 2)))
                                              * 1_000_000)[None, :])[0], grid, 1e-12, "upper")
              for bend in (-1e-5, 1e-5)]
    assert abs(levels[0] - levels[1]) <= 0.1


def test_garbled_histogram_fails():
    grid = st.Grid(0.0, 0.01, 100)
    counts = np.zeros(grid.bins)
    counts[40:60] = 50.0
    assert st.extend_upper_tails(counts[None, :]).shape == (1, 100)
    for bad in (np.where(np.arange(100) == 45, np.nan, counts), np.where(np.arange(100) == 45, -1.0, counts)):
        with pytest.raises(ValueError, match="finite and non-negative"):
            st.extend_upper_tails(bad[None, :])
        with pytest.raises(ValueError, match="finite and non-negative"):
            st.extend_class_tails(np.stack([bad, counts])[None, :])
    pmf = counts / counts.sum()
    with pytest.raises(ValueError):
        st.opening(pmf[:-1], pmf[:-1], grid, 3e-3)
    with pytest.raises(ValueError, match="grid"):
        st.error_ratios(np.zeros((4, 2, 99)), grid, np.zeros(4), 3e-3)


def test_fitted_tail_past_the_grid_fails():
    # an exponential tail of a decade every 100 bins, sampled to 1e-6, needs 700 more bins to reach 1e-15
    counts = 1e6 * 10.0 ** (-np.arange(600) / 100)
    with pytest.raises(ValueError, match="end of the grid"):
        st.extend_upper_tails(np.concatenate([counts, np.zeros(400)])[None, :])
    pmf = st.extend_upper_tails(np.concatenate([counts, np.zeros(1000)])[None, :])[0]
    assert pmf.sum() == pytest.approx(1.0, abs=1e-12)
    assert 1e-15 < pmf[1000:].sum() < 1e-8
