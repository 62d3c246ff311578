"""Closed-loop cases of dq_logic around the plant, each a cocotb test run by the logic bench."""

import os
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

from dilinkscan import dbi, logictrain, training
from dilinkscan.characterise import Characterisation
from dilinkscan.logictrain import (DELAY_RESULT, ERROR_COUNT, LOCK_RESULT, PRBS_CTRL, ZQ_APPLIED, Harness,
                                   driver_units)
from dilinkscan.plant import STREAM, Plant
from dilinkscan.prbs import prbs

CASES = Path(os.environ.get("LOGIC_CASES", Path(__file__).resolve().parents[1] / "cases"))
CAUSE = training.CAUSE
WORD = 16
# settle and lock dwell for runs that only need to reach a step, not to train well
QUICK = {"settle": 24, "lock_dwell": 16}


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
    # coarse columns lies more than a code from the middle of the open codes.
    def coarse_middle(low, high):
        return 2 * (-(-low // 4) + high // 4)

    for codes in range(4):
        moved = replace(corner, dac_map=np.asarray(corner.dac_map) + codes * lsb)
        expected = reference(moved)
        plant = Plant(moved)
        runs = [open_run(open_codes(plant, expected.thr_codes, expected.dly_code, s, expected.expected,
                                    expected.shift), expected.thr_codes[s]) for s in range(4)]
        if any(abs(coarse_middle(low, high) - 0.5 * (low + high)) > 1 for low, high in runs):
            break
    else:
        raise AssertionError("no DAC shift put an eye edge far enough between coarse columns")
    dut._log.info("DAC moved %d codes: open runs %s", codes, runs)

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
    dut = harness.dut
    pins = tuple(getattr(dut, name).value.to_unsigned() for name in ("zpd", "zpu", "ztt", "slew"))
    wanted = (expected.zpd, expected.zpu, expected.ztt, training.slew_setting(expected.slew_units))
    assert codes == pins == wanted, f"codes {codes} on the pins {pins}, reference {wanted}"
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
    # 1, 2, 4 and then 8 each, so the conductance must rise by exactly one unit a step.
    corner = with_zq(fixture("tt"))
    step = 0.05
    harness = None
    previous = None
    for units in range(training.DRIVER_UNITS + 1):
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
        assert (found.zpu_units, found.zpd_units) == (units, down_units), \
            f"boundaries placed at {units} and {down_units} units give {found.zpu_units} and {found.zpd_units}"
        zpu, zpd = trained.zpu, trained.zpd
        assert zpu == training.driver_code(units) and zpd == training.driver_code(down_units), \
            f"{units} units: zpu {zpu:08b}, zpd {zpd:08b}"
        if previous is not None:
            assert driver_units(zpu) - driver_units(previous[0]) == 1, \
                f"zpu {previous[0]:08b} to {zpu:08b} is not one unit stronger"
            assert driver_units(previous[1]) - driver_units(zpd) == 1, \
                f"zpd {previous[1]:08b} to {zpd:08b} is not one unit weaker"
        previous = (zpu, zpd)
