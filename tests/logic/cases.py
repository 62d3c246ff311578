"""Closed-loop cases of dq_logic around the plant, each a cocotb test run by the logic bench."""

import itertools
import os
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

from dilinkscan import dbi, logictrain, ternary, training
from dilinkscan.characterise import Characterisation
from dilinkscan.logictrain import (DELAY_RESULT, ERROR_COUNT, INVALID_PAIRS, LOCK_RESULT, PRBS_CTRL, TX_USER,
                                   ZQ_APPLIED, Harness, driver_units)
from dilinkscan.plant import STREAM, Pam3Plant, Plant
from dilinkscan.prbs import prbs

CASES = Path(os.environ.get("LOGIC_CASES", Path(__file__).resolve().parents[1] / "cases"))
CAUSE = training.CAUSE
WORD = 16
# settle and lock dwell for runs that only need to reach a step, not to train well
QUICK = {"settle": 24, "lock_dwell": 16}
# a settle that still lets every code settle fully, for PAM3 cases about other things than timing
SETTLED = {"settle": 24}


def fixture(corner):
    return Characterisation.from_json(CASES / f"plant_{corner}.json")


def with_zq(characterisation):
    """The characterisation, which must hold the ZQ tables of its corner."""
    assert characterisation.zq is not None, f"the {characterisation.corner} fixture holds no ZQ tables"
    return characterisation


def reference(characterisation, plant_options=None, **settings):
    """The reference rule on the settled stream of the same plant."""
    settings.pop("zq_settle", None)
    timeouts = dict(training.TIMEOUTS, **settings.pop("timeouts", {}))
    return training.train(Plant(characterisation, **(plant_options or {})),
                          training.Settings(timeouts=timeouts, **settings))


async def start(dut, characterisation, settings=None, rx_phase=0.0, **plant_options):
    harness = Harness(dut, characterisation, rx_phase=rx_phase, **plant_options)
    await harness.start()
    await harness.configure(**(settings or {}))
    return harness


async def run_on(dut, harness, characterisation, settings=None, **plant_options):
    """A harness on this plant: a new one for the first run, the same one restarted for each later run."""
    if harness is None:
        return await start(dut, characterisation, settings, **plant_options)
    await harness.restart(characterisation, **plant_options)
    await harness.configure(**(settings or {}))
    return harness


async def check_against_reference(harness, trained, expected):
    """Codes, lock point, delay run, shift and the scan points of every step."""
    assert trained.ready, f"training ended in {trained.status & 0xF} with cause {trained.cause}, not READY"
    assert expected.state == "READY", f"the reference rule ends {expected.state}, cause {expected.cause_name}"
    assert trained.thr_codes == expected.thr_codes, f"thresholds {trained.thr_codes}, reference {expected.thr_codes}"
    assert trained.dly_code == expected.dly_code, f"delay code {trained.dly_code}, reference {expected.dly_code}"
    lock = await harness.read(LOCK_RESULT)
    assert (lock & 127, lock >> 8 & 63) == (expected.lock_dly_code, expected.lock_thr_code), \
        f"lock point {lock & 127}/{lock >> 8 & 63}, reference {expected.lock_dly_code}/{expected.lock_thr_code}"
    run = await harness.read(DELAY_RESULT)
    assert (run & 127, run >> 8 & 127) == expected.delay_run, \
        f"delay run {run & 127}..{run >> 8 & 127}, reference {expected.delay_run}"
    shift = trained.status >> 18 & 3
    assert {0: 0, 1: 1, 3: -1}.get(shift) == expected.shift, f"shift field {shift}, reference {expected.shift}"
    points = await harness.points()
    assert points == expected.point_counts, f"scan points {points}, reference {expected.point_counts}"


async def mission_errors(harness, words=1024):
    """The mission checker's count over a stretch of PRBS7 after READY.

    The checker needs a few words to follow the stream after it is enabled, so we let 256 words
    pass and take the count's increase over the words after them.
    """
    await harness.write(PRBS_CTRL, 0x60)
    for _ in range(256):
        await RisingEdge(harness.dut.clk_word)
    before = await harness.read(ERROR_COUNT)
    for _ in range(words):
        await RisingEdge(harness.dut.clk_word)
    return await harness.read(ERROR_COUNT) - before


async def train_and_check(dut, characterisation, settings=None, rx_phase=0.0, mission=True, **plant_options):
    settings = dict(settings or {})
    harness = await start(dut, characterisation, settings, rx_phase, **plant_options)
    trained = await harness.train(zq_bypass=settings.get("zq_bypass", True))
    expected = reference(characterisation, plant_options, **settings)
    await check_against_reference(harness, trained, expected)
    assert not harness.line_slips(), f"the line left PRBS7 during training at bits {harness.line_slips()[:4]}"
    if mission:
        assert await mission_errors(harness) == 0, "errors on the mission checker after READY"
    return harness, trained, expected


def with_offset(characterisation, slicer, volts):
    offsets = np.array(characterisation.offsets, dtype=float)
    offsets[slicer] += volts
    return replace(characterisation, offsets=offsets)


def open_codes(plant, thr, dly, slicer, expected, shift):
    """Threshold codes of one slicer that count no error, as training counts them."""
    mode, phase, previous = training.SLICERS[slicer]
    expected = np.roll(expected, -shift)
    mask = (np.arange(STREAM) % 2 == phase) & (np.roll(expected, 1) == previous)
    opened = []
    for code in range(64):
        codes = list(thr)
        codes[slicer] = code
        received, _ = plant.steady_stream(tuple(codes), dly, mode)
        if not np.any((received != expected) & mask):
            opened.append(code)
    return opened


# (a) training at each corner's fixture

@cocotb.test()
async def train_tt(dut):
    await train_and_check(dut, fixture("tt"))


@cocotb.test()
async def train_ss(dut):
    await train_and_check(dut, fixture("ss"))


@cocotb.test()
async def train_ff(dut):
    await train_and_check(dut, fixture("ff"))


# (b) calibrations that can't succeed

async def expect_failure(dut, characterisation, cause, slicer=None):
    harness = await start(dut, characterisation)
    trained = await harness.train()
    expected = reference(characterisation)
    assert not trained.ready and trained.status & 0xF == logictrain.FAILED_STATE, "training did not end FAILED"
    assert expected.state == "FAILED" and expected.cause == cause, \
        f"the reference rule ends {expected.state} with {expected.cause_name}, not {training.CAUSES[cause]}"
    assert trained.cause == cause, f"cause {training.CAUSES.get(trained.cause)}, not {training.CAUSES[cause]}"
    if slicer is not None:
        assert trained.status >> 16 & 3 == slicer, f"failed slicer {trained.status >> 16 & 3}, not {slicer}"
    points = await harness.points()
    for step, count in points.items():
        assert count <= training.TIMEOUTS[step], f"{step} took {count} points, over its time-out"


@cocotb.test()
async def cant_calibrate_offset(dut):
    # e+ needs inp above ref + 0.45 V, which even the lowest reference puts over the high level
    await expect_failure(dut, with_offset(fixture("tt"), 0, 0.45), CAUSE["threshold_closed"], slicer=0)


@cocotb.test()
async def cant_calibrate_closed_eye(dut):
    # the victim's edges at a twentieth of their size under full crosstalk close every eye
    corner = fixture("tt")
    victim = corner.victim
    small = replace(victim, **{name: np.asarray(getattr(victim, name)) / 20
                               for name in ("rise_00", "rise_10", "fall_11", "fall_01")})
    aggressors = replace(corner.aggressors, rise=[np.asarray(e) * 3 for e in corner.aggressors.rise],
                         fall=[np.asarray(e) * 3 for e in corner.aggressors.fall])
    closed = replace(corner, victim=small, aggressors=aggressors)
    expected = reference(closed)
    assert expected.state == "FAILED", "the shrunken eye still trains on the reference rule"
    await expect_failure(dut, closed, expected.cause, expected.failed_slicer)


# (c) a slicer 60 mV off still locks and trains

@cocotb.test()
async def offset_60mv(dut):
    corner = fixture("tt")
    plain = reference(corner)
    _, trained, _ = await train_and_check(dut, with_offset(corner, 0, 0.060))
    lsb = float(np.mean(np.diff(corner.dac_map)))
    moved = trained.thr_codes[0] - plain.thr_codes[0]
    # the reference must come down by the offset to keep the trip point in the eye
    assert abs(moved * lsb + 0.060) <= 2 * lsb, f"e+ moved {moved} codes for 60 mV of offset"


# (d) the starting phase over one UI

async def phase_case(dut, step):
    corner = fixture("tt")
    shift = step * corner.ui / 8
    moved = replace(corner, even_instant=corner.even_instant + shift, odd_instant=corner.odd_instant + shift)
    _, trained, expected = await train_and_check(dut, moved)
    low, high = expected.delay_run
    dut._log.info("instants %.1f ps later: delay run %d..%d, sequence shifted %d, codes %s %d",
                  shift * 1e12, low, high, expected.shift, trained.thr_codes, trained.dly_code)
    assert 0 < low and high < 127, f"delay run {low}..{high} touches an end"

    # errors just outside the run and none inside, at the thresholds that delay centring used
    centring = [point for point in expected.points if point.step == "delay"][-training.DELAY_CODES:]
    thr = centring[0].thr_codes
    plant = Plant(moved)
    sent = np.roll(expected.expected, -expected.shift)
    wrong = [np.any(plant.steady_stream(thr, code, 0)[0] != sent) for code in range(training.DELAY_CODES)]
    assert wrong[low - 1] and wrong[high + 1] and not any(wrong[low:high + 1]), "the run is not bounded by errors"


@cocotb.test()
async def start_phase_0(dut):
    await phase_case(dut, 0)


@cocotb.test()
async def start_phase_1(dut):
    await phase_case(dut, 1)


@cocotb.test()
async def start_phase_2(dut):
    await phase_case(dut, 2)


@cocotb.test()
async def start_phase_3(dut):
    await phase_case(dut, 3)


@cocotb.test()
async def start_phase_4(dut):
    await phase_case(dut, 4)


@cocotb.test()
async def start_phase_5(dut):
    await phase_case(dut, 5)


@cocotb.test()
async def start_phase_6(dut):
    await phase_case(dut, 6)


@cocotb.test()
async def start_phase_7(dut):
    await phase_case(dut, 7)


# (e) an eye edge between two coarse columns

@cocotb.test()
async def edge_between_columns(dut):
    corner = fixture("tt")
    lsb = float(np.mean(np.diff(corner.dac_map)))

    # Move the DAC map a whole number of codes until, for some slicer, the middle of the open
    # coarse columns lies more than a code from the middle of the open codes. That needs an open
    # run of 4n + 3 codes, and a move keeps every run's width, so the step is also stretched by
    # 3 % either way when the map's own widths don't allow it.
    def coarse_middle(low, high):
        return 2 * (-(-low // 4) + high // 4)

    levels = np.asarray(corner.dac_map)
    for stretch, codes in itertools.product((1.0, 0.97, 1.03), range(4)):
        moved = replace(corner, dac_map=levels[32] + stretch * (levels - levels[32]) + codes * lsb)
        expected = reference(moved)
        plant = Plant(moved)
        runs = [open_run(open_codes(plant, expected.thr_codes, expected.dly_code, s, expected.expected,
                                    expected.shift), expected.thr_codes[s]) for s in range(4)]
        if any(abs(coarse_middle(low, high) - 0.5 * (low + high)) > 1 for low, high in runs):
            break
    else:
        raise AssertionError("no DAC move or stretch put an eye edge far enough between coarse columns")
    dut._log.info("DAC stretched by %.2f and moved %d codes: open runs %s", stretch, codes, runs)

    _, trained, _ = await train_and_check(dut, moved)
    for slicer, (low, high) in enumerate(runs):
        assert abs(trained.thr_codes[slicer] - 0.5 * (low + high)) <= 1, \
            f"slicer {slicer} at {trained.thr_codes[slicer]}, open {low}..{high}"


def open_run(opened, code):
    """The run of consecutive open codes that holds code."""
    if code not in opened:
        raise AssertionError(f"code {code} is not open")
    low = high = code
    while low - 1 in opened:
        low -= 1
    while high + 1 in opened:
        high += 1
    return low, high


# (f) the RTL against the reference rule with other settings and neighbours

@cocotb.test()
async def rtl_matches_reference(dut):
    await train_and_check(dut, fixture("ss"), {"settle": 40, "dwell": 20, "final_length": 64},
                          neighbour_phases=(30, 100))


# (g) a zero settle time

@cocotb.test()
async def zero_settle(dut):
    corner = fixture("tt")
    expected = reference(corner)
    settled = (expected.thr_codes, expected.dly_code)

    # Counting from the first word after a change moves the codes. Part of that is the loop's
    # own latency, so a plant that settles at once sets the wait that covers the latency alone,
    # and a plant that settles four times slower than characterised must then move the codes
    # at that wait and not at the default one.
    instant = replace(corner, dac_settle_tau=1e-12, delay_settle=1e-12)
    slow = replace(corner, dac_settle_tau=4 * corner.dac_settle_tau, delay_settle=4 * corner.delay_settle)
    runs = ((corner, 0, False), (instant, 4, True), (slow, 4, False), (slow, 64, True))
    harness = None
    for plant_corner, settle, same in runs:
        harness = await run_on(dut, harness, plant_corner, {"settle": settle})
        trained = await harness.train()
        codes = (trained.thr_codes, trained.dly_code) if trained.ready else None
        dut._log.info("settling %.3g ns, settle %d words: %s, settled reference %s",
                      plant_corner.dac_settle_tau * 1e9, settle, codes, settled)
        assert (codes == settled) == same, \
            f"settle {settle} on a DAC of {plant_corner.dac_settle_tau * 1e9:.3g} ns trained {codes}, " \
            f"{'not ' if same else ''}the settled reference {settled}"


# (i) bus inversion

async def clocked(dut, values, drive, sample, latency=2):
    """Drive each value after a rising edge and read what comes out `latency` clocks later."""
    out = []
    for index in range(len(values) + latency):
        await RisingEdge(dut.clk_word)
        drive(values[index] if index < len(values) else values[-1])
        await FallingEdge(dut.clk_word)
        if index >= latency:
            out.append(sample())
    return out


@cocotb.test()
async def bus_inversion(dut):
    await start(dut, fixture("tt"))
    data = list(range(256))

    def drive_encoder(byte):
        dut.dbi_data_in.value = byte

    def drive_decoder(coded):
        dut.dbi_dq_in.value, dut.dbi_n_in.value = coded

    coded = await clocked(dut, data, drive_encoder,
                          lambda: (dut.dbi_dq_out.value.to_unsigned(), int(dut.dbi_n_out.value)))
    decoded = await clocked(dut, coded, drive_decoder, lambda: dut.dbi_data_out.value.to_unsigned())

    for byte, (lines, dbi_n) in zip(data, coded):
        zeros = 8 - bin(lines).count("1") + (1 - dbi_n)
        assert zeros <= 4, f"byte {byte:#04x} sent as {lines:#04x} with dbi_n {dbi_n}: {zeros} zeros"
    assert decoded == data, "the decoder does not restore the data"
    bits = np.array([[(byte >> j) & 1 for j in range(8)] for byte in data])
    ours = np.array([[(lines >> j) & 1 for j in range(8)] + [dbi_n] for lines, dbi_n in coded])
    assert np.array_equal(ours, dbi.encode(bits)), "the encoder differs from dilinkscan.dbi"


# (j) the error map against the model

def map_bounds(plant, trained, expected, slicer, dwell):
    """Each cell's count over every placing of the RTL's window, lowest and highest, saturated at 15."""
    mode, phase, previous = training.SLICERS[slicer]
    reference_bits = np.roll(expected.expected, -expected.shift)
    mask = (np.arange(STREAM) % 2 == phase) & (np.roll(reference_bits, 1) == previous)
    window = dwell * WORD
    starts = np.arange(0, STREAM, 2)
    low = np.zeros((16, 16), dtype=int)
    high = np.zeros((16, 16), dtype=int)
    for column in range(16):
        for row in range(16):
            thr = list(trained.thr_codes)
            thr[slicer] = 4 * row
            received, _ = plant.steady_stream(tuple(thr), 8 * column, mode)
            wrong = ((received != reference_bits) & mask).astype(int)
            total = np.concatenate([[0], np.cumsum(np.tile(wrong, 1 + window // STREAM + 1))])
            counts = total[starts + window] - total[starts]
            low[row, column], high[row, column] = min(counts.min(), 15), min(counts.max(), 15)
    return low, high


@cocotb.test()
async def error_map(dut):
    corner = fixture("tt")
    harness, trained, expected = await train_and_check(dut, corner, mission=False)
    plant = Plant(corner)
    for slicer in (0, 3):
        cells = np.array(await harness.scan_map(slicer))
        low, high = map_bounds(plant, trained, expected, slicer, 16)
        outside = np.argwhere((cells < low) | (cells > high))
        assert outside.size == 0, f"slicer {slicer}: cells {outside.tolist()[:5]} off the model, " \
                                  f"read {cells[tuple(outside[0])]} against {low[tuple(outside[0])]}.." \
                                  f"{high[tuple(outside[0])]}"
        assert 0 < np.count_nonzero(cells == 0) < cells.size, "the map is all open or all closed"
    assert await mission_errors(harness) == 0, "errors on the mission checker after the scans"


# (k) each step's time-out

async def timeout_case(dut, step, points):
    corner = with_zq(fixture("tt")) if step == "zq" else fixture("tt")
    harness = await start(dut, corner, dict(QUICK, timeouts={step: points}, zq_bypass=step != "zq"))
    trained = await harness.train(zq_bypass=step != "zq")
    expected = reference(corner, timeouts={step: points}, zq_bypass=step != "zq", **QUICK)
    cause = CAUSE[f"{step}_timeout"]
    assert expected.cause == cause, f"reference rule ends with {expected.cause_name}"
    assert trained.status & 0xF == logictrain.FAILED_STATE, "training did not end FAILED"
    assert trained.cause == cause, f"cause {training.CAUSES.get(trained.cause)}, not {training.CAUSES[cause]}"
    counted = await harness.points()
    assert counted[step] == points, f"{step} ran {counted[step]} points against a time-out of {points}"


@cocotb.test()
async def timeout_enable(dut):
    await timeout_case(dut, "enable", 0)


@cocotb.test()
async def timeout_zq(dut):
    # a healthy run takes 68 to 70 comparisons, and 50 ends it in the pull-down replica
    await timeout_case(dut, "zq", 50)


@cocotb.test()
async def timeout_lock(dut):
    await timeout_case(dut, "lock", 10)


@cocotb.test()
async def timeout_threshold(dut):
    await timeout_case(dut, "threshold", 20)


@cocotb.test()
async def timeout_delay(dut):
    await timeout_case(dut, "delay", 100)


@cocotb.test()
async def timeout_retrain(dut):
    await timeout_case(dut, "retrain", 20)


@cocotb.test()
async def timeout_final(dut):
    await timeout_case(dut, "final", 0)


# (l) the clock-domain crossing at its worst phase

def crossing_phase(corner, code):
    """rx_clk phase that puts the FIFO's write edge on a clk_ser edge at this delay code."""
    edge = (logictrain.ORIGIN + 6 * corner.ui * 1e12 + corner.odd_instant[code] * 1e12
            + logictrain.WORD_LATENCY * 1e12)
    return float((-edge) % 500) * 1e-12


@cocotb.test()
async def crossing_worst_phase(dut):
    # ss has the widest delay range, and the write edge meets a read edge where the pointers are
    # set (code 0) or inside the open eye (the trained code)
    corner = fixture("ss")
    expected = reference(corner)
    harness = None
    for code in (expected.dly_code, 0):
        phase = crossing_phase(corner, code)
        dut._log.info("rx_clk on a clk_ser edge at delay code %d: %.0f ps later", code, phase * 1e12)
        harness = await run_on(dut, harness, corner, rx_phase=phase)
        trained = await harness.train()
        await check_against_reference(harness, trained, expected)
        assert await mission_errors(harness) == 0, "errors on the mission checker after READY"


# (m) the line against the Python PRBS reference

@cocotb.test()
async def line_prbs(dut):
    harness = await start(dut, fixture("tt"))
    for order, setting in ((7, 0), (15, 1), (31, 2)):
        await harness.write(PRBS_CTRL, setting)
        first = harness.plant.line_bits + 8 * logictrain.HISTORY
        for _ in range(300):
            await RisingEdge(dut.clk_word)
        line = harness.plant.sent_bits()[first:]
        # the first bits seed the reference register, bit j holding the bit j + 1 back
        seed = sum(int(bit) << j for j, bit in enumerate(line[order - 1::-1]))
        assert seed, f"PRBS{order}: the line is all zeros"
        expected = prbs(order, len(line) - order, seed)
        assert len(line) > 4000 and np.array_equal(line[order:], expected), \
            f"PRBS{order}: the line differs from dilinkscan.prbs"
    assert harness.plant.line_confirmed is False, "the plant still takes the PRBS31 line for PRBS7"


# (n) ZQ calibration

# ZQ runs that stop after the step, to look at its codes alone
ZQ_ONLY = dict(QUICK, zq_bypass=False, zq_settle=4, timeouts={"lock": 0})
ZQ_FIELDS = ("pull_up", "termination", "pull_down", "slew")


def zq_reference(characterisation, plant_options=None):
    """zq_calibrate on the plant's comparator, with every comparison it made in order."""
    plant = Plant(characterisation, **(plant_options or {}))
    comparisons = []

    def compare(replica, code, zpu_units, swap):
        strong = plant.zq_strong(replica, code, zpu_units, swap)
        # only the pull-down step's comparator sees the pull-up copy
        comparisons.append((replica, code, zpu_units if replica == "pull_down" else None, swap, strong))
        return strong

    try:
        found = training.zq_calibrate(compare)
    except training.Failed as failure:
        found = failure
    return found, comparisons


def zq_units(found):
    return dict(zip(ZQ_FIELDS, (found.zpu_units, found.ztt, found.zpd_units, found.slew_units)))


async def check_zq(harness, characterisation, plant_options=None):
    """The RTL's comparisons, boundaries, units, codes and count against the reference; returns its result."""
    expected, comparisons = zq_reference(characterisation, plant_options)
    seen = [(c.replica, c.code, c.zpu_units if c.replica == "pull_down" else None, c.swap, c.strong)
            for c in harness.comparisons]
    for index, (ours, theirs) in enumerate(zip(seen, comparisons)):
        assert ours == theirs, f"comparison {index}: the RTL made {ours}, the reference {theirs}"
    assert len(seen) == len(comparisons), f"{len(seen)} comparisons, reference {len(comparisons)}"
    points = await harness.points()
    assert points["zq"] == len(comparisons), f"{points['zq']} ZQ points counted for {len(comparisons)} comparisons"
    if isinstance(expected, training.Failed):
        return expected

    result = await harness.zq_result()
    assert result["found"] == training.ZQ_REPLICAS, f"replicas found {result['found']}"
    assert result["boundaries"] == expected.boundaries, \
        f"boundaries {result['boundaries']}, reference {expected.boundaries}"
    assert result["units"] == zq_units(expected), f"units {result['units']}, reference {zq_units(expected)}"
    applied = await harness.read(ZQ_APPLIED)
    codes = (applied & 255, applied >> 8 & 255, applied >> 16 & 255, applied >> 24 & 3)
    wanted = (expected.zpd, expected.zpu, expected.ztt, training.slew_setting(expected.slew_units))
    assert codes == wanted, f"codes {codes}, reference {wanted}"

    # The pins carry each leg's units split among the driver groups, NRZ's even split here. A count
    # that the groups can't hold must show as clipped.
    dut = harness.dut
    pins = tuple(getattr(dut, name).value.to_unsigned() for name in ("zpd", "zpu", "ztt", "slew"))
    clipped = await harness.read(logictrain.PAM3_STATUS) >> 2 & 3
    for index, (leg, units) in enumerate(((ternary.PULL_DOWN, expected.zpd_units), (ternary.PULL_UP, expected.zpu_units))):
        try:
            code = ternary.leg_code(units, leg)
        except ValueError as error:
            assert clipped >> index & 1, f"{leg} of {units} units is not flagged as clipped ({error})"
            continue
        assert pins[index] == code, f"{leg} pins {pins[index]:#06x} for {units} units, reference {code:#06x}"
    assert pins[2:] == wanted[2:], f"ztt and slew pins {pins[2:]}, reference {wanted[2:]}"
    return expected


async def zq_corner(dut, corner):
    characterisation = with_zq(fixture(corner))
    harness, trained, expected = await train_and_check(dut, characterisation, {"zq_bypass": False})
    found = await check_zq(harness, characterisation)
    assert (trained.zpd, trained.zpu, trained.ztt, trained.slew) == (expected.zpd, expected.zpu, expected.ztt,
                                                                       expected.slew)
    dut._log.info("%s: units %s, boundaries %s, %d comparisons, slew setting %d, then READY",
                  corner, zq_units(found), found.boundaries, found.comparisons, expected.slew)


@cocotb.test()
async def zq_tt(dut):
    await zq_corner(dut, "tt")


@cocotb.test()
async def zq_ss(dut):
    await zq_corner(dut, "ss")


@cocotb.test()
async def zq_ff(dut):
    await zq_corner(dut, "ff")


@cocotb.test()
async def zq_comparator_offset(dut):
    characterisation = with_zq(fixture("tt"))
    plain, _ = zq_reference(characterisation)
    harness = None
    for offset in (0.015, -0.015):
        harness = await run_on(dut, harness, characterisation, ZQ_ONLY, zq_offset=offset)
        await harness.train(zq_bypass=False)
        found = await check_zq(harness, characterisation, {"zq_offset": offset})
        dut._log.info("%+.0f mV: boundaries %s, units %s against %s without offset", offset * 1e3,
                      found.boundaries, zq_units(found), zq_units(plain))
        for replica, units in zq_units(found).items():
            assert abs(units - zq_units(plain)[replica]) <= 1, \
                f"{offset * 1e3:+.0f} mV moves {replica} from {zq_units(plain)[replica]} to {units}"


def broken_zq(characterisation, **margins):
    """The ZQ tables with some replicas' margins replaced by a constant."""
    tables = dict(with_zq(characterisation).zq)
    for replica, margin in margins.items():
        tables[replica] = np.full_like(tables[replica], margin)
    return replace(characterisation, zq=tables)


@cocotb.test()
async def zq_no_code(dut):
    # Without the 240 ohm the pull-up replica holds the zq pin high at every code, and a pull-down
    # replica that never conducts reads weak at its top code. Either must fail at the ends.
    corner = fixture("tt")
    runs = ((broken_zq(corner, pull_up=0.2), (), 1), (broken_zq(corner, pull_down=-0.2), ("pull_up", "termination"), 2))
    harness = None
    for characterisation, found, failing in runs:
        harness = await run_on(dut, harness, characterisation, {"zq_bypass": False})
        trained = await harness.train(zq_bypass=False)
        expected = reference(characterisation, zq_bypass=False)
        assert expected.cause == CAUSE["zq_no_code"], f"the reference rule ends with {expected.cause_name}"
        assert trained.status & 0xF == logictrain.FAILED_STATE and trained.cause == CAUSE["zq_no_code"], \
            f"training ended in state {trained.status & 0xF} with cause {training.CAUSES.get(trained.cause)}"
        await check_zq(harness, characterisation)
        result = await harness.zq_result()
        assert result["found"] == found, f"replicas found {result['found']}, not {found}"
        last = harness.comparisons[-1].replica
        tried = sum(c.replica == last for c in harness.comparisons)
        assert tried == failing, f"{last} failed after {tried} comparisons, not {failing}"
        dut._log.info("no code at %s after %d comparisons", last, len(harness.comparisons))


@cocotb.test()
async def zq_unit_steps(dut):
    # The pull-up boundary is placed at each unit count in turn, and the pull-down one at the
    # count from the top, so both legs' codes step through every count. The driver's bits weigh
    # 1, 2, 4 and then 8 each, so the conductance must rise by exactly one unit a step. The
    # replicas reach 47 units and a driver leg holds 46, so the last step checks the clamp.
    corner = with_zq(fixture("tt"))
    step = 0.05
    harness = None
    previous = None
    for units in range(training.DRIVER_UNITS + 1):
        calibrated_up = min(units, training.LEG_UNITS)
        calibrated_down = min(training.DRIVER_UNITS - units, training.LEG_UNITS)
        tables = dict(corner.zq)
        tables["pull_up"] = np.where(np.arange(96) > 2 * units, step, -step)
        down = np.where(np.arange(96) > 2 * (training.DRIVER_UNITS - units), step, -step)
        tables["pull_down"] = np.tile(down, (training.DRIVER_UNITS + 1, 1))
        characterisation = replace(corner, zq=tables)
        if harness is None:
            harness = await start(dut, characterisation, ZQ_ONLY)
        else:
            harness.plant.zq_tables = characterisation.zq
        trained = await harness.train(zq_bypass=False)
        assert trained.cause == CAUSE["lock_timeout"], f"the ZQ run ended with {training.CAUSES.get(trained.cause)}"
        found = await check_zq(harness, characterisation)
        down_units = training.DRIVER_UNITS - units
        assert (found.zpu_units, found.zpd_units) == (calibrated_up, calibrated_down), \
            f"boundaries placed at {units} and {down_units} units give {found.zpu_units} and {found.zpd_units}"
        zpu, zpd = trained.zpu, trained.zpd
        assert zpu == training.driver_code(calibrated_up) and zpd == training.driver_code(calibrated_down), \
            f"{units} units: zpu {zpu:08b}, zpd {zpd:08b}"
        if previous is not None:
            assert driver_units(zpu) - driver_units(previous[0]) == (units <= training.LEG_UNITS), \
                f"zpu {previous[0]:08b} to {zpu:08b} is not one unit stronger"
            assert driver_units(previous[1]) - driver_units(zpd) == (units > 1), \
                f"zpd {previous[1]:08b} to {zpd:08b} is not one unit weaker"
        previous = (zpu, zpd)


# (o) PAM3

def pam3_fixture(corner):
    return Characterisation.from_json(CASES / f"pam3_plant_{corner}.json")


def stream_bits(cycles):
    """Streams a, b, a_post and b_post as bit arrays from tx_data cycles."""
    cycles = np.asarray(cycles, dtype=np.uint32)
    bits = np.unpackbits(cycles.view(np.uint8).reshape(-1, 4), axis=1, bitorder="little").astype(np.int8)
    return tuple(bits[:, 8 * s:8 * s + 8].ravel() for s in range(4))


def word_bits(words, width=24):
    words = np.asarray(words, dtype=np.int64)
    return ((words[:, None] >> np.arange(width)[None, :]) & 1).astype(np.int8).ravel()


def reference_streams(words):
    """ternary's four streams for tx words sent one after another, bit 0 of each first."""
    symbols = ternary.encode(word_bits(words))
    a, b = ternary.thermometer(symbols)
    a_post, b_post = ternary.post_streams(a, b)
    return symbols, (a, b, a_post, b_post)


async def drive_words(dut, words):
    for word in words:
        await RisingEdge(dut.clk_word)
        dut.tx_word.value = int(word)


async def send_user_words(harness, words, cycles):
    """Send tx words through tx_word and capture the streams of `cycles` clk_ser cycles meanwhile."""
    await harness.write(PRBS_CTRL, TX_USER)
    driver = cocotb.start_soon(drive_words(harness.dut, words))
    # the first block after this may still hold cycles from before the words
    for _ in range(2 * logictrain.BLOCK):
        await RisingEdge(harness.dut.clk_word)
    captured = await harness.capture_streams(cycles)
    await driver
    return captured


def align(captured, reference, unique=True):
    """Offset into the reference symbols at which the captured symbols lie, the first if not unique."""
    size = len(captured)
    found = [offset for offset in range(len(reference) - size + 1)
             if np.array_equal(reference[offset:offset + size], captured)]
    assert found, "the captured symbols are nowhere in the sent words"
    assert len(found) == 1 or not unique, f"the captured symbols lie at {found[:4]} in the sent words, not at one place"
    return found[0]


async def pam3_user_streams(dut, words, cycles, unique=True):
    """The RTL's four streams for the tx words in PAM3 mode, aligned with ternary's reference."""
    record = pam3_fixture("tt")
    harness = await start(dut, record)
    await harness.set_pam3(*pam3_split(record))
    captured = stream_bits(await send_user_words(harness, words, cycles))
    symbols, reference = reference_streams(words)
    sent = captured[0] + captured[1]
    offset = align(sent, symbols, unique)
    return harness, captured, tuple(stream[offset:offset + len(sent)] for stream in reference), offset


def pam3_split(record):
    """FFE weight and mid share (in 32nds) of the record's PAM3 driver."""
    return int(record.pam3.weight), int(record.pam3.share)


@cocotb.test()
async def pam3_line_streams(dut):
    words = np.random.default_rng(3).integers(0, 1 << 24, 400)
    _, captured, reference, _ = await pam3_user_streams(dut, words, 512)
    for name, ours, theirs in zip(("a", "b", "a_post", "b_post"), captured, reference):
        wrong = np.flatnonzero(ours != theirs)
        assert wrong.size == 0, f"stream {name} differs from ternary's at {wrong.size} of {len(ours)} symbols, " \
                                f"first at {wrong[0]}"


@cocotb.test()
async def pam3_post_streams(dut):
    # one word holds every 3b2s code once, and two such words put each symbol after each other one
    every_code = sum(value << (3 * value) for value in range(8))
    reversed_codes = sum((7 - value) << (3 * value) for value in range(8))
    words = [every_code, reversed_codes] * 100
    _, (a, b, a_post, b_post), _, _ = await pam3_user_streams(dut, words, 256, unique=False)
    symbols = a + b
    wanted = {ternary.LOW: (1, 1), ternary.MID: (1, 0), ternary.HIGH: (0, 0)}
    seen = set()
    for n in range(1, len(symbols)):
        previous = int(symbols[n - 1])
        assert (a_post[n], b_post[n]) == wanted[previous], \
            f"after symbol {previous} the post streams read ({a_post[n]}, {b_post[n]}), not {wanted[previous]}"
        seen.add((previous, int(symbols[n])))
    assert len(seen) == 9, f"only the symbol pairs {sorted(seen)} were sent"


def pam3_latency(values, symbols):
    """How many symbols back sample k decides: the circular shift at which the upper slicers' input
    best follows the symbols."""
    seen = values[:, 0] - values[:, 0].mean()
    sent = symbols - symbols.mean()
    scores = np.fft.irfft(np.fft.rfft(seen) * np.conj(np.fft.rfft(sent)), len(sent))
    return int(np.argmax(scores))


def pam3_open_ranges(plant, dly):
    """Threshold codes of each slicer that separate its two symbols (high from mid, or mid from low)
    on the settled 3b2s line at this delay code."""
    values, symbols = plant.pam3_values(dly)
    sent = np.roll(symbols, pam3_latency(values, symbols))
    ranges = []
    for slicer in range(4):
        phase, column = slicer // 2, slicer % 2
        mask = np.arange(len(sent)) % 2 == phase
        seen, decided = values[mask, column], sent[mask]
        above, below = (ternary.HIGH, ternary.MID) if column == 0 else (ternary.MID, ternary.LOW)
        limits = plant.dac_map + plant.offsets[slicer]
        ranges.append([code for code in range(64)
                       if seen[decided == below].max() <= limits[code] < seen[decided == above].min()])
    return ranges


def pam3_open_delays(plant):
    return [code for code in range(128) if all(pam3_open_ranges(plant, code))]


async def pam3_start(dut, record, settings=None, rx_phase=0.0, harness=None, **plant_options):
    """A harness in PAM3 at the record's FFE weight and share, started or restarted on this plant."""
    harness = await run_on(dut, harness, record, settings, rx_phase=rx_phase, **plant_options)
    await harness.set_pam3(*pam3_split(record))
    return harness


async def pam3_mission(harness, words=1024):
    """Bit errors and invalid pairs that the mission checks count over a stretch after READY."""
    await harness.write(PRBS_CTRL, 0x60)
    for _ in range(256):
        await RisingEdge(harness.dut.clk_word)
    errors, invalid = await harness.read(ERROR_COUNT), await harness.read(INVALID_PAIRS)
    for _ in range(words):
        await RisingEdge(harness.dut.clk_word)
    return await harness.read(ERROR_COUNT) - errors, await harness.read(INVALID_PAIRS) - invalid


async def check_pam3(harness, trained, mission=True):
    """READY in PAM3 on a clean 3b2s line, each threshold inside its open range and the delay code in an open run."""
    assert trained.ready, \
        f"PAM3 training ended in state {trained.status & 0xF} with cause {training.CAUSES.get(trained.cause)}, " \
        "not READY"
    assert trained.pam3, "PAM3_CTRL reads NRZ"
    plant = harness.plant
    assert not harness.line_slips(), f"the line left 3b2s PRBS7 during training at symbols {harness.line_slips()[:4]}"
    assert plant.invalid_pairs == 0, f"the line sent {plant.invalid_pairs} low-low pairs"
    assert plant.line_mode[0] == "coded", f"the line ends in {plant.line_mode}, not 3b2s"
    for leg, code, pins in ((ternary.PULL_DOWN, trained.zpd, trained.zpd_leg), (ternary.PULL_UP, trained.zpu, trained.zpu_leg)):
        wanted = ternary.leg_code(driver_units(code), leg, trained.applied_weight, trained.applied_share)
        assert pins == wanted, f"{leg} split as {pins:#06x}, ternary's split {wanted:#06x}"
    opened = pam3_open_ranges(plant, trained.dly_code)
    for slicer, codes in enumerate(opened):
        assert trained.thr_codes[slicer] in codes, \
            f"slicer {slicer} at {trained.thr_codes[slicer]}, open codes {codes[:1] + codes[-1:]} " \
            f"at delay {trained.dly_code}"
    if mission:
        errors, invalid = await pam3_mission(harness)
        assert (errors, invalid) == (0, 0), f"{errors} bit errors and {invalid} invalid pairs after READY"


def pam3_reference(record, plant_options=None, **settings):
    """The PAM3 reference rule on the settled line of the same plant."""
    settings.pop("zq_settle", None)
    timeouts = dict(training.TIMEOUTS, **settings.pop("timeouts", {}))
    plant = Pam3Plant(record, **(plant_options or {}))
    return training.train(plant, training.Settings(timeouts=timeouts, **settings), pam3=True)


async def pam3_train_and_check(dut, record, settings=None, rx_phase=0.0, harness=None, **plant_options):
    harness = await pam3_start(dut, record, settings, rx_phase, harness, **plant_options)
    trained = await harness.train()
    dut._log.info("PAM3 at %s: state %d, cause %s, codes %s, delay %d, pair phase %s", record.corner,
                  trained.status & 0xF, training.CAUSES.get(trained.cause), trained.thr_codes, trained.dly_code,
                  trained.pair_phase)
    await check_pam3(harness, trained)
    return harness, trained


@cocotb.test()
async def pam3_training_tt(dut):
    await pam3_train_and_check(dut, pam3_fixture("tt"))


@cocotb.test()
async def pam3_either_pair_phase(dut):
    # Sampling one UI earlier moves every received symbol to the next place in the word, so the
    # pairs the receiver must find start on the other phase.
    record = pam3_fixture("ss")
    earlier = replace(record, even_instant=record.even_instant - record.ui, odd_instant=record.odd_instant - record.ui)
    harness, first = await pam3_train_and_check(dut, record, SETTLED)
    harness, second = await pam3_train_and_check(dut, earlier, SETTLED, harness=harness)
    assert {first.pair_phase, second.pair_phase} == {0, 1}, \
        f"pair phases {first.pair_phase} and {second.pair_phase} one UI apart"


@cocotb.test()
async def pam3_offset_61mv(dut):
    # 61 mV on the upper e+ slicer still leaves its threshold inside the DAC's span at ss
    await pam3_train_and_check(dut, with_offset(pam3_fixture("ss"), 0, 0.061), SETTLED)


def uniform_delay_line(record, start, span):
    """The record with a delay line that moves both instants evenly over `span` from `start`."""
    gap = float(np.mean(record.odd_instant - record.even_instant))
    even = start + np.arange(128) * span / 127
    return replace(record, even_instant=even, odd_instant=even + gap)


def lock_errors(plant, dly):
    """Fewest PRBS7 recurrence errors of the two-level stream over the lock's coarse codes.

    As in the lock, a code whose ones fall outside a quarter to three quarters of the bits is
    skipped, because a slicer that reads all zeros above the eye counts no recurrence error. A
    delay with no such code counts every bit.
    """
    counts = []
    for code in training.COARSE_THRESHOLDS:
        upper, _, _ = plant.steady_symbols((code,) * 4, dly, coded=False)
        if 4 * len(upper) <= 16 * int(upper.sum()) <= 12 * len(upper):
            counts.append(int((upper ^ np.roll(upper, 6) ^ np.roll(upper, 7)).sum()))
    return min(counts, default=len(upper))


def bent_delay_line(record):
    """The record with a delay line bent so that the eye in which lock lands is cut by code 127.

    Lock takes the first coarse point that reads the two-level stream cleanly, so codes 0 to 112
    are packed where even that stream has errors, codes 112 to 120 cross one whole PAM3 eye to the
    middle of the next, and codes 120 to 127 stay inside that next eye.
    """
    ui = record.ui
    uniform = uniform_delay_line(record, 0.05 * ui, 3 * ui)
    plant = Pam3Plant(uniform)
    instants = uniform.even_instant
    opened = [all(pam3_open_ranges(plant, code)) for code in range(128)]

    # the lock's worst point after the first eye, then the second PAM3 eye after it
    first_open = opened.index(True)
    errors = {code: lock_errors(plant, code) for code in range(first_open, min(first_open + 64, 128))}
    closed = max(errors, key=errors.get)
    runs, code = [], closed
    while code < 128 and len(runs) < 2:
        if opened[code]:
            end = code
            while end + 1 < 128 and opened[end + 1]:
                end += 1
            runs.append((code, end))
            code = end
        code += 1
    assert len(runs) == 2 and errors[closed] > 0, f"no closed lock point followed by two PAM3 eyes on {record.corner}"
    low, high = runs[1]
    centre, inside = instants[(low + high) // 2], instants[high - 1]
    margin = 0.01 * ui
    even = np.concatenate([np.linspace(instants[closed] - margin, instants[closed] + margin, 113),
                           np.linspace(instants[closed] + margin, centre, 9)[1:],
                           np.linspace(centre, inside, 8)[1:]])
    gap = float(np.mean(record.odd_instant - record.even_instant))
    return replace(record, even_instant=even, odd_instant=even + gap)


async def eye_cut_case(dut, record, shift):
    """READY with the expected symbols moved by `shift`, as the reference rule ends on the same plant."""
    expected = pam3_reference(record)
    assert expected.state == "READY" and expected.shift == shift, \
        f"the reference rule ends {expected.state} ({expected.cause_name}) with shift {expected.shift}, not {shift}"
    dut._log.info("reference: lock at delay %s, run %s, shift %d", expected.lock_dly_code, expected.delay_run, shift)
    harness, trained = await pam3_train_and_check(dut, record, SETTLED)
    moved = {0: 0, 1: 1, 3: -1}.get(trained.status >> 18 & 3)
    assert moved == shift, f"the RTL moved the symbols by {moved}, not {shift}"
    assert (trained.thr_codes, trained.dly_code, trained.pair_phase) == \
        (expected.thr_codes, expected.dly_code, expected.pair_phase), \
        f"codes {trained.thr_codes} at delay {trained.dly_code}, pair phase {trained.pair_phase}; reference " \
        f"{expected.thr_codes} at {expected.dly_code}, pair phase {expected.pair_phase}"


@cocotb.test()
async def pam3_eye_cut_0(dut):
    # at tt the first clean lock point lies in an eye that code 0 cuts
    await eye_cut_case(dut, pam3_fixture("tt"), 1)


@cocotb.test()
async def pam3_eye_cut_127(dut):
    await eye_cut_case(dut, bent_delay_line(pam3_fixture("tt")), -1)


@cocotb.test()
async def pam3_closed_eye(dut):
    # the victim's PAM3 edges at a twentieth of their size under three times the crosstalk
    record = pam3_fixture("tt")
    section = record.pam3
    small = replace(section, edges={key: edge / 20 for key, edge in section.edges.items()},
                    neighbour_rise=[3 * edge for edge in section.neighbour_rise],
                    neighbour_fall=[3 * edge for edge in section.neighbour_fall])
    closed = replace(record, pam3=small)
    assert not pam3_open_delays(Pam3Plant(closed)), "the shrunken PAM3 eye is still open"
    expected = pam3_reference(closed)
    assert expected.state == "FAILED", "the shrunken PAM3 eye still trains on the reference rule"
    harness = await pam3_start(dut, closed, SETTLED)
    trained = await harness.train()
    assert not trained.ready and trained.status & 0xF == logictrain.FAILED_STATE, "PAM3 training did not end FAILED"
    assert trained.cause == expected.cause, \
        f"cause {training.CAUSES.get(trained.cause)}, reference {expected.cause_name}"


@cocotb.test()
async def pam3_reference_codes(dut):
    record = pam3_fixture("ss")
    settings = {"settle": 40, "dwell": 20, "final_length": 64}
    harness, trained = await pam3_train_and_check(dut, record, settings, neighbour_phases=(30, 100))
    expected = pam3_reference(record, {"neighbour_phases": (30, 100)}, **settings)
    assert expected.state == "READY", f"the reference rule ends {expected.state}, cause {expected.cause_name}"
    assert (trained.thr_codes, trained.dly_code) == (expected.thr_codes, expected.dly_code), \
        f"codes {trained.thr_codes} at delay {trained.dly_code}, reference {expected.thr_codes} at {expected.dly_code}"
    assert trained.pair_phase == expected.pair_phase, \
        f"pair phase {trained.pair_phase}, reference {expected.pair_phase}"


def nrz_slips(harness):
    """Slips of the NRZ line inside a PAM3 plant, after the reload that starts training."""
    return [bit for bit in harness.plant.nrz.slips if bit > harness.started_at + 16 * logictrain.RELOAD_WORDS]


@cocotb.test()
async def pam3_mode_switch(dut):
    # one simulation without a reset: NRZ, PAM3, then NRZ again
    record = pam3_fixture("tt")
    expected = reference(record)
    harness = await start(dut, record, SETTLED, nrz_driver=True)
    for pam3 in (False, True, False):
        await harness.set_pam3(*pam3_split(record), on=pam3)
        trained = await harness.train()
        dut._log.info("%s: state %d, codes %s, delay %d", "PAM3" if pam3 else "NRZ", trained.status & 0xF,
                      trained.thr_codes, trained.dly_code)
        if pam3:
            await check_pam3(harness, trained)
            continue
        assert not trained.pam3, "PAM3_CTRL still reads PAM3"
        await check_against_reference(harness, trained, expected)
        assert not nrz_slips(harness), f"the NRZ line slipped at bits {nrz_slips(harness)[:4]}"
        assert await mission_errors(harness) == 0, "errors on the mission checker after READY in NRZ"


async def received_words(dut, count):
    words = []
    for _ in range(count):
        await FallingEdge(dut.clk_word)
        words.append(dut.rx_word.value.to_unsigned())
    return words


def invalid_pairs(plant, first, last, start):
    """Low-low pairs among the plant's received samples of words first to last, pairs from sample parity `start`."""
    upper = np.array([(plant.received[w] >> j) & 1 for w in range(first, last + 1) for j in range(8)])
    lower = np.array([(plant.received[w] >> j) & 1 for w in range(first, last + 1) for j in range(8, 16)])
    symbols = ternary.symbols_from_decisions(upper, lower)[start:]
    symbols = symbols[:len(symbols) // 2 * 2]
    return int(np.count_nonzero((symbols[0::2] == ternary.LOW) & (symbols[1::2] == ternary.LOW)))


@cocotb.test()
async def pam3_round_trip(dut):
    harness, trained = await pam3_train_and_check(dut, pam3_fixture("tt"), SETTLED)
    every_code = sum(value << (3 * value) for value in range(8))
    words = [every_code ^ (0xFFFFFF if n % 3 == 2 else 0) for n in range(600)]

    # every code out and back through the line
    await harness.write(PRBS_CTRL, TX_USER | logictrain.CHECK_ENABLE)
    driver = cocotb.start_soon(drive_words(dut, words))
    # the receiver's words start wherever the pairs fall, so the bits are compared as one stream
    sent, back = word_bits(words), word_bits(await received_words(dut, 400))
    found = [offset for offset in range(0, 24 * 200, 3) if np.array_equal(back[offset:offset + 3600], sent[:3600])]
    assert found, "the tx words do not come back on rx_word"
    values = sent[:3600].reshape(-1, 3) @ np.array([1, 2, 4])
    assert set(values.tolist()) == set(range(8)), "not every 3b2s code went round"

    # a burst that reads every slicer low makes low-low pairs, which the receiver flags and decodes as 000
    plant = harness.plant
    first = plant.next_word + 64
    plant.force_low(first)
    plant.force_low(first + 1)
    before = await harness.read(INVALID_PAIRS)
    await driver
    after = await harness.read(INVALID_PAIRS)
    clean = plant.next_word - 200, plant.next_word - 120
    starts = [start for start in (0, 1) if invalid_pairs(plant, *clean, start) == 0]
    assert len(starts) == 1, f"the received pairs hold no low-low pair from sample parities {starts}"
    wanted = invalid_pairs(plant, first - 1, first + 2, starts[0])
    assert wanted >= 7 and after - before == wanted, \
        f"INVALID_PAIRS rose by {after - before} for {wanted} low-low pairs received"


# (p) FFE weight and mid share trained

def ffe_reference(record, pam3, weight, share, units, **settings):
    """The reference rule with FFE training, on an oracle that moves the record's driver."""
    from dilinkscan.ffe import FfeOracle

    timeouts = dict(training.TIMEOUTS, **settings.pop("timeouts", {}))
    oracle = FfeOracle(record, pam3, weight=weight, share=share)
    return training.train(oracle, training.Settings(timeouts=timeouts, ffe_train=True, weight=weight, share=share,
                                                    leg_units=units, **settings), pam3=pam3)


async def ffe_train_and_check(dut, record, pam3, weight, share, settings=None):
    """Train with the FFE steps on a plant that follows the applied weight and share, and hold the
    outcome to the reference rule: weight, share, codes and, in NRZ, every step's points."""
    settings = dict(settings or {})
    harness = await start(dut, record, settings, follow_ffe=True)
    await harness.set_pam3(weight, share, on=pam3, ffe_train=True)
    trained = await harness.train(limit=logictrain.FFE_TRAINING_LIMIT)
    units = (driver_units(trained.zpu), driver_units(trained.zpd))
    expected = ffe_reference(record, pam3, weight, share, units, **settings)
    dut._log.info("FFE on %s (%s): state %d, weight %s, share %s, codes %s, delay %d; reference weight %s, "
                  "share %s, scan %s, walk %s", record.corner, "PAM3" if pam3 else "NRZ", trained.status & 0xF,
                  trained.applied_weight, trained.applied_share, trained.thr_codes, trained.dly_code,
                  expected.weight, expected.share, expected.weight_scan, expected.share_walk)
    assert expected.state == "READY", f"the reference rule ends {expected.state}, cause {expected.cause_name}"
    assert trained.ready, f"training ended in {trained.status & 0xF} with cause {trained.cause}, not READY"
    assert trained.ffe_train, "PAM3_CTRL does not read FFE training on"
    assert trained.applied_weight == expected.weight, \
        f"weight {trained.applied_weight}, reference {expected.weight} (scan {expected.weight_scan})"
    if pam3:
        assert trained.applied_share == expected.share, \
            f"share {trained.applied_share}, reference {expected.share} (walk {expected.share_walk})"
        assert (trained.thr_codes, trained.dly_code) == (expected.thr_codes, expected.dly_code), \
            f"codes {trained.thr_codes} at delay {trained.dly_code}, reference {expected.thr_codes} at " \
            f"{expected.dly_code}"
        await check_pam3(harness, trained)
    else:
        assert trained.applied_share == ternary.NRZ_SHARE, f"NRZ share {trained.applied_share}"
        await check_against_reference(harness, trained, expected)
        assert not harness.line_slips(), f"the line left PRBS7 during training at bits {harness.line_slips()[:4]}"
        assert await mission_errors(harness) == 0, "errors on the mission checker after READY"
    return harness, trained, expected


# cocotb runs the cases in this order, and an NRZ plant can't start on the PAM3 streams that a
# PAM3 case leaves, so NRZ goes first
async def ffe_nrz_corner(dut, corner):
    # the first pass runs at weight 8, so that the scan has somewhere to move from
    _, trained, expected = await ffe_train_and_check(dut, fixture(corner), False, 8, ternary.NRZ_SHARE)
    assert dict(expected.weight_scan)[trained.applied_weight] > 0, "the NRZ weight kept a closed eye"


@cocotb.test()
async def ffe_nrz_tt(dut):
    await ffe_nrz_corner(dut, "tt")


@cocotb.test()
async def ffe_nrz_ss(dut):
    await ffe_nrz_corner(dut, "ss")


@cocotb.test()
async def ffe_nrz_ff(dut):
    await ffe_nrz_corner(dut, "ff")


async def ffe_pam3_corner(dut, corner):
    record = pam3_fixture(corner)
    await ffe_train_and_check(dut, record, True, *pam3_split(record))


@cocotb.test()
async def ffe_pam3_tt(dut):
    await ffe_pam3_corner(dut, "tt")


@cocotb.test()
async def ffe_pam3_ss(dut):
    await ffe_pam3_corner(dut, "ss")


@cocotb.test()
async def ffe_pam3_ff(dut):
    await ffe_pam3_corner(dut, "ff")


@cocotb.test()
async def ffe_weight_zero_kept(dut):
    record = Characterisation.from_json(CASES / "pam3_plant_settled.json")
    _, trained, expected = await ffe_train_and_check(dut, record, True, 0, record.pam3.share)
    assert trained.applied_weight == 0, f"weight {trained.applied_weight} on edges that settle within a UI"
    openings = dict(expected.weight_scan)
    assert openings[0] > max(opening for weight, opening in openings.items() if weight), \
        f"weight 0 is not strictly best on the settled edges: {expected.weight_scan}"


async def ffe_share_from(dut, share):
    record = pam3_fixture("tt")
    _, trained, expected = await ffe_train_and_check(dut, record, True, record.pam3.weight, share)
    walked = [entry[0] for entry in expected.share_walk]
    assert walked[0] == share and len(walked) > 8, f"the share walked {walked} from {share}"
    return trained.applied_share


@cocotb.test()
async def ffe_share_from_0(dut):
    share = await ffe_share_from(dut, 0)
    assert abs(share - pam3_fixture("tt").pam3.share) <= 2, f"share {share} from 0"


@cocotb.test()
async def ffe_share_from_64(dut):
    share = await ffe_share_from(dut, 64)
    assert abs(share - pam3_fixture("tt").pam3.share) <= 2, f"share {share} from 64"
