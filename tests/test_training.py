from pathlib import Path

import numpy as np
import pytest

from dilinkscan.prbs import prbs
from dilinkscan import ternary, training
from dilinkscan.training import (CAUSE, DRIVER_UNITS, PAM3_PATTERN, PERIOD, ZQ_REPLICAS, ZQ_TOP, Failed, Settings,
                                 dac_end_codes, driver_code, margin_map, open_range, slew_setting, threshold_search,
                                 train, widest_run, zq_boundary, zq_calibrate)

PATTERN = prbs(7, 127)
LSB = 5.0
CASES = Path(__file__).parent / "cases"


class ToyLink:
    """Noiseless link whose bit-centre value is cursor*s[m] + post*s[m-1] + residual*s[m-2],
    held flat for most of a UI and ramped linearly into the next bit over `ramp` UI."""

    def __init__(self, cursor=100.0, post=40.0, residual=0.0, offsets=(0, 0, 0, 0),
                 codes_per_ui=60.0, start=0.0, ramp=0.25, latency=40):
        self.cursor, self.post, self.residual = cursor, post, residual
        self.offsets = offsets
        self.codes_per_ui = codes_per_ui
        self.start = start
        self.ramp = ramp
        self.latency = latency

    def centre(self, n):
        s = [2.0 * PATTERN[(n - j) % 127] - 1 for j in range(3)]
        return self.cursor * s[0] + self.post * s[1] + self.residual * s[2]

    def steady_stream(self, thr_codes, dly_code, dfe_mode):
        k0 = 2 * PERIOD
        k = np.arange(k0 + PERIOD)
        u = k - self.latency + self.start + dly_code / self.codes_per_ui
        n = np.floor(u).astype(int)
        w = np.clip((u - n - (1 - self.ramp)) / self.ramp, 0, 1)
        v = (1 - w) * self.centre(n) + w * self.centre(n + 1)
        refs = [LSB * (c - 32) + o for c, o in zip(thr_codes, self.offsets)]
        received = np.zeros(len(k), dtype=np.int8)
        previous = 0
        for i in range(len(k)):
            plus = previous == 1 if dfe_mode == 0 else dfe_mode == 1
            received[i] = v[i] > refs[2 * (i % 2) + (0 if plus else 1)]
            previous = received[i]
        return received[k0:], PATTERN[np.arange(k0, k0 + PERIOD) % 127]

    def open_codes(self, slicer):
        """Threshold codes that slice the flat part of the eye right for one slicer."""
        speculated = self.post if slicer in (0, 2) else -self.post
        low = speculated - self.cursor + abs(self.residual)
        high = speculated + self.cursor - abs(self.residual)
        codes = [c for c in range(64) if low <= LSB * (c - 32) + self.offsets[slicer] < high]
        return codes[0], codes[-1]


class TableLink:
    """A clean PRBS7 at a fixed latency with flips[(dly, thr)] isolated bit errors a period."""

    def __init__(self, flips, default=6, latency=40):
        self.flips = flips
        self.default = default
        self.latency = latency

    def steady_stream(self, thr_codes, dly_code, dfe_mode):
        sent = PATTERN[np.arange(PERIOD) % 127]
        received = np.roll(sent, self.latency).copy()
        for j in range(self.flips.get((dly_code, thr_codes[0]), self.default)):
            received[20 + 20 * j] ^= 1
        return received, sent


class Constant:
    def __init__(self, bit):
        self.bit = bit

    def steady_stream(self, thr_codes, dly_code, dfe_mode):
        return np.full(PERIOD, self.bit, dtype=np.int8), PATTERN[np.arange(PERIOD) % 127]


def expected_codes(link):
    return tuple((lo + hi) // 2 for lo, hi in map(link.open_codes, range(4)))


def test_eye_edges_between_coarse_columns():
    # +8 mV puts the + slicers' edges at codes 19 and 58, the - slicers' at 3 and 42
    link = ToyLink(offsets=(8, 8, 8, 8), start=-0.125)
    assert link.open_codes(0) == (19, 58) and link.open_codes(1) == (3, 42)
    result = train(link)
    assert result.state == "READY" and result.cause == 0
    assert result.thr_codes == (38, 22, 38, 22)
    assert all(abs(code - 38.5) <= 1 for code in result.thr_codes[::2])
    assert result.shift == 0
    # code 0 sits on the crossing, so the eye of the following bit is whole in the range
    low, high = result.delay_run
    assert 0 < low < 15 < 45 < high < 127
    assert result.dly_code == (low + high) // 2
    assert result.latency == result.lock_latency


def test_open_ranges_are_kept_for_each_step():
    link = ToyLink(offsets=(8, 8, 8, 8), start=-0.125)
    result = train(link)
    assert result.open_ranges["retrain"] == [link.open_codes(slicer) for slicer in range(4)]
    assert result.thr_codes == tuple((low + high) >> 1 for low, high in result.open_ranges["retrain"])
    assert set(result.open_ranges) == {"threshold", "retrain"}
    # the - slicers' eyes start at code 3
    assert dac_end_codes(result.open_ranges["retrain"]) == 3


@pytest.mark.parametrize("opened, found", [(range(9, 23), (9, 22)), (range(0, 11), (0, 10)),
                                           (range(50, 64), (50, 63)), (range(61, 64), None)])
def test_open_range_edges_and_middle(opened, found):
    closed = lambda code: code not in opened
    assert open_range(closed) == found
    assert threshold_search(closed) == (None if found is None else (found[0] + found[1]) >> 1)


def test_dac_end_codes_known_answers():
    assert dac_end_codes([(9, 40)]) == 9
    assert dac_end_codes([(20, 56)]) == 7
    assert dac_end_codes([(0, 30)]) == 0
    assert dac_end_codes([(30, 63)]) == 0
    assert dac_end_codes([(5, 10)], codes=12) == 1


@pytest.mark.parametrize("ranges", [[(4, 40), (20, 58)], [(20, 58), (4, 40)]])
def test_dac_end_codes_takes_the_nearer_end_of_the_worst_slicer(ranges):
    assert dac_end_codes(ranges) == 4
    assert dac_end_codes([(low, high + 2) for low, high in ranges]) == 3


@pytest.mark.parametrize("ranges", [[], [None], [(3,)], [(3, 4, 5)], [(40, 30)], [(-1, 30)], [(10, 64)],
                                    [(2.5, 30)], [(True, 30)], [("3", 30)], "30"])
def test_dac_end_codes_refuses_garbled_ranges(ranges):
    with pytest.raises(ValueError):
        dac_end_codes(ranges)


def test_sixty_millivolt_offset_on_one_slicer():
    # No common code opens all four slicers, so the lock has to live with errors
    link = ToyLink(post=30, residual=50, offsets=(-60, 0, 0, 0), start=-1.0)
    result = train(link)
    assert result.lock_errors > 0
    assert result.state == "READY"
    assert result.thr_codes == expected_codes(link) == (49, 25, 37, 25)
    assert result.thr_codes[0] - result.thr_codes[2] == 12


def test_closed_eye_fails_on_the_first_slicer():
    # Closed at every latency: 30 < 40 for the bit itself, and one or two bits later the
    # post-cursor (20) or the residual (40) does not beat what the DFE can't cancel (30, 50)
    link = ToyLink(cursor=30, post=20, residual=40)
    result = train(link)
    assert result.state == "FAILED"
    assert result.cause == CAUSE["threshold_closed"] and result.failed_slicer == 0
    assert result.point_counts["threshold"] == 16 and result.point_counts["delay"] == 0
    assert result.thr_codes is None
    with pytest.raises(ValueError):
        margin_map(link, result, 0)


@pytest.mark.parametrize("slicer", [0, 1])
def test_margin_map_opens_on_the_slicer_own_range(slicer):
    link = ToyLink(offsets=(8, 8, 8, 8), start=-0.125)
    result = train(link)
    errors = margin_map(link, result, slicer)
    low, high = link.open_codes(slicer)
    # delay codes 8 to 48 sample the flat part of the trained eye
    for column in range(1, 7):
        opened = [row for row in range(16) if errors[row, column] == 0]
        assert opened == [row for row in range(16) if low <= 4 * row <= high]
    assert (errors[:, 15] > 0).all()


def test_eye_cut_by_code_zero_advances_the_sequence():
    # code 0 samples the flat part of an eye, whose open run starts at code 0
    result = train(ToyLink(start=0.0))
    assert result.state == "READY"
    assert result.lock_dly_code == 0 and result.shift == 1
    assert result.latency == result.lock_latency - 1
    low, high = result.delay_run
    assert 45 < low < 60 and 105 < high < 127
    assert abs(result.dly_code - 82.5) <= 2
    assert result.point_counts["delay"] == 256


def test_eye_cut_by_code_127_delays_the_sequence():
    # 68 codes a UI with eye centres at 52 and 120: the lock lands on the eye at 120, which the
    # top of the range cuts, and the eye centred at 52 must be taken
    link = ToyLink(codes_per_ui=68, start=-120 / 68, residual=60, offsets=(20, 0, 0, 0), ramp=1.0)
    result = train(link)
    assert result.state == "READY"
    assert result.lock_dly_code == 120 and result.shift == -1
    assert result.latency == result.lock_latency + 1
    assert 30 < result.delay_run[0] < 52 < result.delay_run[1] < 80
    assert abs(result.dly_code - 52) <= 5


@pytest.mark.parametrize("start", [0.0, 0.25, 0.5, 0.75])
def test_starting_phase_over_one_ui(start):
    link = ToyLink(start=start)
    result = train(link)
    assert result.state == "READY"
    assert result.thr_codes == expected_codes(link)
    # the flat part of each eye spans 0.75 UI, 45 codes
    flat = (result.dly_code / link.codes_per_ui + start) % 1
    assert 0.25 < flat < 0.5


def test_widest_run_ties_and_order():
    assert widest_run([True, True, False, True, True], bounded=False) == (0, 1)
    assert widest_run([True, False, True, True], bounded=False) == (2, 3)
    assert widest_run([True, True, False, True], bounded=False) == (0, 1)
    assert widest_run([True, True, False, True, False], bounded=True) == (3, 3)
    assert widest_run([False, True, False, True, True, False], bounded=True) == (3, 4)
    assert widest_run([False, True, True, False, True, False], bounded=True) == (1, 2)
    assert widest_run([False] * 4, bounded=False) is None
    assert widest_run([True] * 4, bounded=True) is None


@pytest.mark.parametrize("flips, point", [
    ({(16, 20): 1, (48, 8): 2}, (16, 20)),
    ({(16, 20): 2, (48, 8): 1}, (48, 8)),
    ({(16, 20): 1, (48, 8): 1}, (16, 20)),
    ({(16, 20): 1, (16, 8): 1}, (16, 8)),
])
def test_lock_keeps_the_fewest_errors_first_in_scan_order(flips, point):
    result = train(TableLink(flips))
    assert (result.lock_dly_code, result.lock_thr_code) == point
    # each isolated flip shows three times in the self-synchronising check, 8 periods a lock dwell
    assert result.lock_errors == 3 * 8 * min(flips.values())
    assert result.lock_latency == 40


@pytest.mark.parametrize("bit", [0, 1])
def test_dead_line_has_no_lock_point(bit):
    result = train(Constant(bit))
    assert result.state == "FAILED" and result.cause == CAUSE["lock_no_point"]
    assert result.point_counts["lock"] == 256


@pytest.mark.parametrize("step, limit", [("lock", 100), ("threshold", 30), ("delay", 127),
                                         ("retrain", 5), ("final", 0), ("enable", 0)])
def test_time_outs(step, limit):
    settings = Settings()
    settings.timeouts[step] = limit
    result = train(ToyLink(start=-0.125), settings)
    assert result.state == "FAILED" and result.cause == CAUSE[step + "_timeout"]
    assert result.point_counts[step] == limit


# ZQ calibration

BOUNDARIES = {"pull_up": (49, 49), "termination": (97, 97), "pull_down": (47, 47), "slew": (16, 16)}


class Boundaries:
    """A comparator that reads strong from a fixed code on, for each replica and swap, and logs its calls."""

    def __init__(self, boundaries=None):
        self.boundaries = dict(BOUNDARIES, **(boundaries or {}))
        self.calls = []

    def __call__(self, replica, code, zpu_units, swap):
        self.calls.append((replica, code, zpu_units, swap))
        return code >= self.boundaries[replica][swap]


class ZqLink(ToyLink):
    def __init__(self, boundaries=None, **options):
        super().__init__(**options)
        self.zq_strong = Boundaries(boundaries)


def linear(centre, slope, offset):
    """A comparator whose margin rises by `slope` volts a code through zero at `centre`, plus an offset
    whose sign turns with swap."""
    def compare(replica, code, zpu_units, swap):
        return slope[replica] * (code - centre[replica]) + (-offset if swap else offset) > 0
    return compare


@pytest.mark.parametrize("units, code", [(0, 0), (1, 1), (7, 0b111), (8, 0b1000), (15, 0b1111), (16, 0b11000),
                                         (23, 0b11111), (24, 0b111000), (40, 0xF8), (47, 0xFF)])
def test_driver_code_known_answers(units, code):
    assert driver_code(units) == code


def test_driver_code_adds_one_unit_a_step():
    weights = (1, 2, 4, 8, 8, 8, 8, 8)
    conductance = [sum(w for bit, w in enumerate(weights) if driver_code(u) >> bit & 1) for u in range(48)]
    assert conductance == list(range(48))


@pytest.mark.parametrize("units", [-1, DRIVER_UNITS + 1])
def test_driver_code_out_of_range_fails(units):
    with pytest.raises(ValueError):
        driver_code(units)


@pytest.mark.parametrize("boundary, top, calls", [(1, 95, 8), (49, 95, 9), (95, 95, 9), (64, 95, 9), (128, 255, 10),
                                                  (255, 255, 10), (16, 31, 7)])
def test_zq_boundary_finds_the_smallest_strong_code(boundary, top, calls):
    asked = []

    def strong(code):
        asked.append(code)
        return code >= boundary

    assert zq_boundary(strong, top) == boundary
    assert asked[:2] == [0, top] and len(asked) == calls


@pytest.mark.parametrize("strong_from, calls", [(0, 1), (96, 2)])
def test_zq_boundary_fails_at_the_ends_at_once(strong_from, calls):
    asked = []

    def strong(code):
        asked.append(code)
        return code >= strong_from

    assert zq_boundary(strong, 95) is None
    assert len(asked) == calls


def test_zq_calibrate_known_answer():
    compare = Boundaries()
    found = zq_calibrate(compare)
    assert (found.zpu_units, found.ztt, found.zpd_units, found.slew_units) == (24, 97, 23, 16)
    assert (found.zpu, found.zpd) == (0b111000, 0b11111)
    assert found.boundaries == BOUNDARIES
    assert found.comparisons == len(compare.calls) == 70
    # replicas in zq_sel order, straight before swapped, and the pull-down against the pull-up's units
    order = [(replica, swap) for replica, _, _, swap in compare.calls]
    assert order == sorted(order, key=lambda entry: (ZQ_REPLICAS.index(entry[0]), entry[1]))
    assert {zpu for replica, _, zpu, _ in compare.calls if replica == "pull_down"} == {24}
    assert {zpu for replica, _, zpu, _ in compare.calls if replica == "pull_up"} == {None}


@pytest.mark.parametrize("pair, units", [((47, 49), 24), ((48, 50), 24), ((50, 51), 25), ((51, 52), 26),
                                         ((52, 51), 26), ((92, 93), 46), ((94, 95), 46), ((1, 1), 0)])
def test_zq_half_units_round_to_the_nearer_unit(pair, units):
    # 48 half units is 24.0, 49 rounds a half down, 50.5 rounds to 25 and 51.5 up to 26; the
    # replicas' 47 units clamp to the 46 that a driver leg holds
    found = zq_calibrate(Boundaries({"pull_up": pair, "pull_down": pair}))
    assert found.zpu_units == found.zpd_units == units


@pytest.mark.parametrize("pair, code", [((96, 99), 97), ((99, 96), 97), ((1, 255), 128)])
def test_zq_whole_units_average_rounding_down(pair, code):
    found = zq_calibrate(Boundaries({"termination": pair}))
    assert found.ztt == code


@pytest.mark.parametrize("offset", [0.015, -0.015])
def test_zq_offset_is_cancelled_to_a_unit(offset):
    # 3.6 mV a half unit on the driver replicas moves each boundary by four codes, in opposite ways
    centre = {"pull_up": 48.6, "termination": 96.6, "pull_down": 47.2, "slew": 15.6}
    slope = {"pull_up": 0.0036, "termination": 0.0018, "pull_down": 0.0036, "slew": 0.011}
    plain = zq_calibrate(linear(centre, slope, 0.0))
    moved = zq_calibrate(linear(centre, slope, offset))
    assert (plain.zpu_units, plain.ztt, plain.zpd_units, plain.slew_units) == (24, 97, 24, 16)
    straight, swapped = moved.boundaries["pull_up"]
    assert (straight, swapped) == ((45, 53) if offset > 0 else (53, 45))
    for name in ("zpu_units", "ztt", "zpd_units", "slew_units"):
        assert abs(getattr(moved, name) - getattr(plain, name)) <= 1, name


@pytest.mark.parametrize("replica, pair, calls", [("pull_up", (0, 49), 1), ("pull_up", (49, 96), 11),
                                                  ("termination", (97, 256), 18 + 10 + 2), ("pull_down", (0, 47), 18 + 20 + 1),
                                                  ("slew", (32, 16), 18 + 20 + 18 + 2)])
def test_zq_no_code_fails_at_the_ends(replica, pair, calls):
    compare = Boundaries({replica: pair})
    with pytest.raises(Failed) as failure:
        zq_calibrate(compare)
    assert failure.value.cause == CAUSE["zq_no_code"]
    assert len(compare.calls) == calls
    assert compare.calls[-1][0] == replica and compare.calls[-1][1] in (0, ZQ_TOP[replica])


@pytest.mark.parametrize("units, setting", [(0, 0), (13, 0), (14, 1), (17, 1), (18, 2), (22, 3), (31, 3)])
def test_slew_setting_known_answers(units, setting):
    assert slew_setting(units) == setting


def test_slew_setting_takes_its_limits():
    assert [slew_setting(units, (4, 8, 12)) for units in (3, 4, 8, 12)] == [0, 1, 2, 3]


def test_training_runs_zq_before_lock():
    link = ZqLink(start=-0.125)
    result = train(link, Settings(zq_bypass=False, slew_limits=(10, 16, 20)))
    assert result.state == "READY"
    assert result.point_counts["zq"] == result.zq.comparisons == 70
    assert (result.zpu, result.zpd, result.ztt, result.slew) == (0b111000, 0b11111, 97, 2)
    assert result.thr_codes == train(ToyLink(start=-0.125)).thr_codes


def test_zq_time_out_counts_comparisons():
    settings = Settings(zq_bypass=False)
    settings.timeouts["zq"] = 50
    result = train(ZqLink(), settings)
    assert result.cause == CAUSE["zq_timeout"] and result.point_counts["zq"] == 50
    assert result.point_counts["lock"] == 0


def test_zq_no_code_ends_training():
    result = train(ZqLink({"termination": (0, 97)}), Settings(zq_bypass=False))
    assert result.cause == CAUSE["zq_no_code"] and result.point_counts["zq"] == 18 + 1
    assert result.zpu is None


def test_zq_without_a_comparator_fails():
    with pytest.raises(ValueError):
        train(ToyLink(), Settings(zq_bypass=False))


def test_zq_bypassed_leaves_the_codes_unset():
    link = ZqLink(start=-0.125)
    result = train(link)
    assert result.state == "READY" and not link.zq_strong.calls
    assert result.point_counts["zq"] == 0 and result.zq is None and result.zpd is None


class Garbled:
    def __init__(self, received):
        self.received = received

    def steady_stream(self, thr_codes, dly_code, dfe_mode):
        return self.received, PATTERN[np.arange(PERIOD) % 127]


@pytest.mark.parametrize("received", [np.zeros(253, dtype=np.int8), np.full(PERIOD, 2)])
def test_garbled_oracle_fails(received):
    with pytest.raises(ValueError):
        train(Garbled(received))


def test_short_dwell_is_refused():
    with pytest.raises(ValueError):
        train(ToyLink(), Settings(dwell=15))


# PAM3

TWO_LEVEL = (ternary.HIGH * PATTERN[np.arange(PERIOD) % 127]).astype(np.int8)


class Pam3Link:
    """Noiseless PAM3 link with levels of -100, 0 and +100 mV. A symbol-centre value is
    level[m] + post * level[m-1], held flat for most of a UI and ramped linearly into the next
    symbol over `ramp` UI. Below code two_level_closed_below the two-level stream reads as noise."""

    def __init__(self, post=0.1, offsets=(0, 0, 0, 0), codes_per_ui=60.0, start=0.0, ramp=0.25, latency=40,
                 two_level_closed_below=0):
        self.post = post
        self.offsets = offsets
        self.codes_per_ui = codes_per_ui
        self.start = start
        self.ramp = ramp
        self.latency = latency
        self.two_level_closed_below = two_level_closed_below

    def steady_symbols(self, thr_codes, dly_code, coded):
        sent = PAM3_PATTERN if coded else TWO_LEVEL
        level = 100.0 * (sent.astype(float) - 1)

        def centre(n):
            return level[n % PERIOD] + self.post * level[(n - 1) % PERIOD]

        k = np.arange(PERIOD)
        u = k - self.latency + self.start + dly_code / self.codes_per_ui
        n = np.floor(u).astype(int)
        w = np.clip((u - n - (1 - self.ramp)) / self.ramp, 0, 1)
        v = (1 - w) * centre(n) + w * centre(n + 1)
        if not coded and dly_code < self.two_level_closed_below:
            v = np.where(k % 3 == 0, -v, v)
        refs = np.array([LSB * (c - 32) + o for c, o in zip(thr_codes, self.offsets)])
        upper = (v > refs[2 * (k % 2)]).astype(np.int8)
        lower = (v > refs[2 * (k % 2) + 1]).astype(np.int8)
        return upper, lower, sent

    def open_codes(self, slicer):
        """Threshold codes that slice the flat part of the trained eye right for one slicer."""
        spread = 100 * self.post
        low, high = (spread, 100 - spread) if slicer in (0, 2) else (spread - 100, -spread)
        codes = [c for c in range(64) if low <= LSB * (c - 32) + self.offsets[slicer] < high]
        return codes[0], codes[-1]

    def pair_phase(self, dly_code):
        """Parity of the received symbols that start a pair at a delay code in a flat part."""
        return (self.latency - int(np.floor(self.start + dly_code / self.codes_per_ui))) % 2


def test_pam3_trains_each_slicer_on_its_own_eye():
    # e+ at +8 mV is open from code 33 to 48, e- at -6 mV from 16 to 31
    link = Pam3Link(offsets=(8, -6, 0, 12), start=-0.125)
    assert link.open_codes(0) == (33, 48) and link.open_codes(1) == (16, 31)
    result = train(link, pam3=True)
    assert result.state == "READY" and result.cause == 0 and result.mode == "pam3"
    assert result.thr_codes == tuple((low + high) // 2 for low, high in map(link.open_codes, range(4)))
    assert result.thr_codes == (40, 23, 41, 19)
    assert result.shift == 0
    low, high = result.delay_run
    assert 0 < low < 15 < 45 < high < 127
    assert result.dly_code == (low + high) // 2
    assert result.final_bit_errors == 0 and result.final_invalid_pairs == 0
    # 256 lock points, four seed attempts, the pair check and 16 coarse delays
    assert result.point_counts["lock"] == 277
    assert min(result.pair_counts) == 0 and max(result.pair_counts) > 50
    assert result.latency == result.lock_latency
    assert {point.dfe_mode for point in result.points} == {3}


@pytest.mark.parametrize("latency", [40, 41])
def test_pam3_pair_phase_follows_the_line(latency):
    link = Pam3Link(start=-0.125, latency=latency)
    result = train(link, pam3=True)
    assert result.state == "READY"
    assert result.pair_phase == link.pair_phase(result.dly_code)
    # the pair phase that was not kept reads about half its high and low symbols wrong
    assert sorted(result.pair_counts)[0] == 0 and sorted(result.pair_counts)[1] > 50


def test_pam3_eye_cut_by_code_zero_moves_one_symbol():
    link = Pam3Link(start=0.0)
    result = train(link, pam3=True)
    assert result.state == "READY"
    assert result.lock_dly_code == 0 and result.shift == 1
    assert result.latency == result.lock_latency - 1
    assert result.point_counts["delay"] == 256
    low, high = result.delay_run
    assert 45 < low < 60 and 105 < high < 127
    # one symbol later, so the pairs start on the other parity
    assert result.pair_phase == link.pair_phase(result.dly_code) == (link.pair_phase(0) + 1) % 2
    assert result.final_bit_errors == 0 and result.final_invalid_pairs == 0


def test_pam3_eye_cut_by_code_127_moves_one_symbol_back():
    # The flat parts of the eyes span codes 30 to 75 and 90 to 135. The two-level stream is
    # unreadable below code 90, so the lock lands on the eye that the top of the range cuts, and
    # the eye before it must be taken.
    link = Pam3Link(start=-1.5, two_level_closed_below=90)
    result = train(link, pam3=True)
    assert result.state == "READY"
    assert result.lock_dly_code >= 96 and result.shift == -1
    assert result.latency == result.lock_latency + 1
    assert 20 < result.delay_run[0] < 30 and 75 < result.delay_run[1] < 90
    assert abs(result.dly_code - 52) <= 6
    assert result.pair_phase == link.pair_phase(result.dly_code)
    assert result.final_bit_errors == 0 and result.final_invalid_pairs == 0


def test_pam3_thresholds_are_trained_inside_the_lock_eye():
    # The lock takes the first error-free point, delay code 8, at the edge of the two-level eye,
    # where no coarse threshold opens the PAM3 eyes. The pair check's count is zero from code 8 to
    # 56, so the thresholds are trained at code 32.
    link = Pam3Link(post=0.2, ramp=0.5, start=-0.25)
    result = train(link, pam3=True)
    assert result.state == "READY"
    assert result.lock_dly_code == 8 and result.lock_run == (8, 56)
    training = [point for point in result.points if point.step == "threshold"]
    assert {point.dly_code for point in training} == {32}
    centring = [point for point in result.points if point.step == "lock"][-16:]
    assert [point.dly_code for point in centring] == list(range(0, 128, 8))
    assert all(point.errors == 0 for point in centring[1:8]) and centring[0].errors > 0
    assert result.final_bit_errors == 0 and result.final_invalid_pairs == 0


def test_pam3_closed_eye_fails_on_the_first_slicer():
    # Half a level of post-cursor closes both PAM3 eyes but leaves the two-level eye open
    link = Pam3Link(post=0.5, start=-0.125)
    result = train(link, pam3=True)
    assert result.state == "FAILED"
    assert result.cause == CAUSE["threshold_closed"] and result.failed_slicer == 0
    assert result.point_counts["lock"] == 277 and result.point_counts["threshold"] == 16


def test_pam3_margin_map_opens_on_the_slicer_own_range():
    link = Pam3Link(offsets=(8, -6, 0, 12), start=-0.125)
    result = train(link, pam3=True)
    errors = margin_map(link, result, 1)
    low, high = link.open_codes(1)
    for column in range(1, 6):
        opened = [row for row in range(16) if errors[row, column] == 0]
        assert opened == [row for row in range(16) if low <= 4 * row <= high]


class FinalFlip(Pam3Link):
    """A lower decision flipped on one symbol of the call-th 3b2s answer."""

    def __init__(self, call, position, **options):
        super().__init__(**options)
        self.call = call
        self.position = position
        self.calls = 0

    def steady_symbols(self, thr_codes, dly_code, coded):
        upper, lower, sent = super().steady_symbols(thr_codes, dly_code, coded)
        if coded:
            if self.calls == self.call:
                lower = lower.copy()
                lower[self.position] ^= 1
            self.calls += 1
        return upper, lower, sent


def test_pam3_final_check_counts_an_invalid_pair():
    link = Pam3Link(start=-0.125)
    trained = train(link, pam3=True)
    # a (LOW, MID) pair whose MID reads LOW
    expected = np.roll(trained.expected, -trained.shift)
    first = trained.pair_phase
    position = next(i for i in range(first, PERIOD - 1, 2)
                    if expected[i] == ternary.LOW and expected[i + 1] == ternary.MID) + 1
    # the pair check and 16 coarse delays, then every threshold and delay point, then the final check
    call = 17 + sum(point.step in ("threshold", "delay", "retrain") for point in trained.points)
    result = train(FinalFlip(call, position, start=-0.125), pam3=True)
    # (LOW, MID) carries 000, which the low-low pair also decodes as, so only the pair count sees it
    assert result.state == "FAILED" and result.cause == CAUSE["final_errors"]
    assert result.final_invalid_pairs == 1 and result.final_bit_errors == 0


def test_pam3_pair_tie_fails():
    class DeadAfterLock(Pam3Link):
        # upper decisions stuck at 0 once 3b2s starts, so both pair phases miss every high symbol
        def steady_symbols(self, thr_codes, dly_code, coded):
            upper, lower, sent = super().steady_symbols(thr_codes, dly_code, coded)
            return (np.zeros_like(upper) if coded else upper), lower, sent

    result = train(DeadAfterLock(start=-0.125), pam3=True)
    assert result.state == "FAILED" and result.cause == CAUSE["pair_tie"]
    assert result.pair_counts[0] == result.pair_counts[1] > 0
    assert result.point_counts["lock"] == 261


def test_pam3_oracle_must_send_two_levels_for_lock():
    class Garbled(Pam3Link):
        def steady_symbols(self, thr_codes, dly_code, coded):
            upper, lower, _ = super().steady_symbols(thr_codes, dly_code, coded)
            return upper, lower, PAM3_PATTERN

    with pytest.raises(ValueError):
        train(Garbled(), pam3=True)


# FFE weight and mid share

class OpeningTable:
    """An oracle that only holds the driver's setting, read by OpeningTrainer."""

    def __init__(self):
        self.settings = []

    def set_ffe(self, weight, share):
        self.settings.append((weight, share))


class OpeningTrainer(training.Trainer):
    """Trainer whose openings come from a table of (weight, share) to the four slicers' widths."""

    def __init__(self, table, **settings):
        super().__init__(OpeningTable(), Settings(ffe_train=True, **settings))
        self.table = table
        self.asked = []

    def openings(self, step, slicers=(0, 1, 2, 3), stop_closed=False):
        self.asked.append((step, self.weight, self.share))
        return list(self.table(self.weight, self.share))


def scanned(openings, **settings):
    trainer = OpeningTrainer(lambda weight, share: openings.get(weight, (0, 0, 0, 0)), **settings)
    trainer.train_weight()
    return trainer


def test_weight_scan_keeps_the_widest_worse_eye():
    trainer = scanned({0: (9, 9, 9, 9), 5: (20, 12, 20, 20), 7: (14, 15, 16, 17)})
    assert trainer.weight == 7
    assert trainer.result.weight_scan[:8] == [(0, 9), (1, 0), (2, 0), (3, 0), (4, 0), (5, 12), (6, 0), (7, 14)]
    assert len(trainer.result.weight_scan) == 32


def test_weight_scan_takes_the_worse_eye_in_either_slicer_order():
    assert scanned({3: (8, 30, 30, 30), 4: (10, 10, 10, 10)}).weight == 4
    assert scanned({3: (30, 30, 30, 8), 4: (10, 10, 10, 10)}).weight == 4
    assert scanned({3: (10, 10, 10, 10), 4: (30, 8, 30, 30)}).weight == 3


def test_weight_scan_ties_to_the_smaller_weight():
    assert scanned({0: (12, 12, 12, 12), 6: (12, 13, 12, 14)}).weight == 0
    assert scanned({0: (12, 12, 12, 12), 6: (13, 13, 13, 13)}).weight == 6


def test_weight_scan_stops_where_the_split_clips():
    # 25 units at share 16 hold at most 14 on the post groups, so weight 18 (14 units) is the last
    trainer = scanned({weight: (weight,) * 4 for weight in range(32)}, leg_units=(25, 24))
    assert trainer.result.weight_scan[-1] == (18, 18)
    assert trainer.weight == 18


def walked(start, difference, top=32):
    """Share walk on a table whose upper less lower opening is difference(share)."""
    trainer = OpeningTrainer(lambda weight, share: (20 + difference(share), 20, 20 + difference(share), 20),
                             share=start)
    trainer.weight = 8
    trainer.train_share()
    return trainer


@pytest.mark.parametrize("start", [0, 9, 32])
def test_share_walks_to_the_crossing_from_either_side(start):
    trainer = walked(start, lambda share: 3 * (19 - share) - 1)
    # 19 gives -1 and 18 gives 2
    assert trainer.share == 19
    shares = [share for share, _, _ in trainer.result.share_walk]
    assert shares == (list(range(start, 20)) if start < 19 else list(range(start, 17, -1)))


@pytest.mark.parametrize("start", [0, 32])
def test_share_tie_goes_to_the_smaller_share(start):
    assert walked(start, lambda share: 2 * (21 - share) - 1).share == 20


def test_share_wider_upper_eye_raises_the_share():
    assert walked(16, lambda share: 80 - share).share == 64
    assert walked(16, lambda share: -share - 1).share == 0
    assert walked(12, lambda share: 0).share == 12


def test_share_takes_the_worse_eye_of_each_threshold():
    trainer = OpeningTrainer(lambda weight, share: (30, 10, 5, 10) if share < 20 else (30, 10, 30, 5), share=19)
    trainer.train_share()
    assert trainer.result.share_walk[:2] == [(19, 5, 10), (18, 5, 10)]
    assert trainer.share == 0
    trainer = OpeningTrainer(lambda weight, share: (30, 10, 5, 10) if share < 20 else (30, 10, 30, 5), share=20)
    trainer.train_share()
    assert trainer.result.share_walk[:2] == [(20, 30, 5), (21, 30, 5)]
    assert trainer.share == 64


def test_ffe_setting_out_of_range_fails():
    with pytest.raises(ValueError):
        Settings(ffe_train=True, weight=32).check()
    with pytest.raises(ValueError):
        Settings(ffe_train=True, share=65).check()
    with pytest.raises(ValueError):
        Settings(ffe_train=True, leg_units=(25,)).check()


def test_ffe_training_on_the_tt_fixture():
    from dilinkscan.characterise import Characterisation
    from dilinkscan.ffe import FfeOracle

    record = Characterisation.from_json(CASES / "pam3_plant_tt.json")
    units = (record.extra["zq_units"]["pull_up"], record.extra["zq_units"]["pull_down"])
    result = train(FfeOracle(record, pam3=True, weight=8, share=34),
                   Settings(ffe_train=True, weight=8, share=34, leg_units=units), pam3=True)
    assert result.state == "READY"
    assert (result.weight, result.share) == (7, 33)
    openings = dict(result.weight_scan)
    assert openings[7] == max(openings.values()) > openings[0] > 0
    assert all(opening == 0 for weight, opening in result.weight_scan if weight >= 12)


def test_share_walk_stops_where_the_split_clips():
    # 46 units at weight 8 put 12 on the post tap, whose a group overflows its 7 from 20/32 up,
    # which the pull-down reaches at share 39 and the pull-up at share 40
    trainer = OpeningTrainer(lambda weight, share: (30, 10, 30, 10), share=64, leg_units=(46, 46))
    trainer.weight = 8
    trainer.train_share()
    assert trainer.share == 32 and trainer.result.share_walk == []
    trainer = OpeningTrainer(lambda weight, share: (30, 10, 30, 10), share=34, leg_units=(46, 46))
    trainer.weight = 8
    trainer.train_share()
    assert trainer.share == 38 and [entry[0] for entry in trainer.result.share_walk] == [34, 35, 36, 37, 38]


@pytest.mark.parametrize("legs, last", [((46, 40), 39), ((40, 46), 38)])
def test_share_walk_clips_on_the_leg_that_overflows(legs, last):
    # pull-up units first; 40 units put 10 on the post tap, which holds up to 23/32
    trainer = OpeningTrainer(lambda weight, share: (30, 10, 30, 10), share=34, leg_units=legs)
    trainer.weight = 8
    trainer.train_share()
    assert trainer.share == last
