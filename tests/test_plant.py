import json
from dataclasses import replace

import numpy as np
import pytest

from dilinkscan import characterise, mer, pam3mer, plant, ternary, training
from dilinkscan.plant import FORCE_MINUS, FORCE_PLUS, NORMAL, PATTERN, Plant
from dilinkscan.prbs import prbs

UI = 62.5e-12
SPU = 20
LENGTH_UI = 8
HIGH, LOW = 0.70, 0.30
MID = 0.5 * (HIGH + LOW)


def step_corner(arrival=2.5, post_cursor=0.0, first_instant=0.2, tau=1e-9, delay_settle=0.5e-9):
    """Ideal edges that land `arrival` UI after launch, quiet neighbours.

    With a post-cursor the edge reaches only 1 - post_cursor of its swing in its first UI.
    DAC code 32 sits at mid-level, one code a 10 mV step, and delay code c moves both instants
    by c ps from first_instant UI.
    """
    t = np.arange(LENGTH_UI * SPU) / SPU
    swing = HIGH - LOW
    rise = np.where(t >= arrival, swing, 0.0)
    rise = rise - np.where((t >= arrival) & (t < arrival + 1), post_cursor * swing, 0.0)
    victim = mer.VictimEdges(level=HIGH, rise_00=rise, rise_10=rise.copy(), fall_11=-rise, fall_01=-rise.copy(),
                             residual_rms=0.0, spu=SPU)
    quiet = np.zeros_like(t)
    neighbours = mer.AggressorEdges(rise=[quiet, quiet], fall=[quiet, quiet], level=HIGH, residual_rms=0.0, spu=SPU)
    even = first_instant * UI + 1e-12 * np.arange(128)
    return characterise.Characterisation(
        corner="tt", vdd=0.7, vddq=0.7, ui=UI, spu=SPU, victim=victim, aggressors=neighbours,
        offsets=np.zeros(4), sampling_delay=np.full(4, 3e-12), dac_map=MID + 0.01 * (np.arange(64) - 32),
        dac_settle_tau=tau, even_instant=even, odd_instant=even + UI, delay_settle=delay_settle)


def latency_of(received, sent):
    for lag in range(127):
        if np.array_equal(received, np.roll(sent, lag)):
            return lag
    return None


def prbs_bytes(count, start=0):
    bits = np.resize(np.roll(PATTERN, -start), 8 * count)
    return [int(sum(int(b) << j for j, b in enumerate(bits[8 * i:8 * i + 8]))) for i in range(count)]


def run(model, words, changes=(), step=1e-9):
    """Drive the plant as the bench does: a clk_word cycle at a time, two tx bytes and any code change."""
    received = []
    changes = sorted(changes)
    for cycle, pair in enumerate(zip(words[0::2], words[1::2])):
        now = cycle * step
        while changes and changes[0][0] <= now:
            model.change_codes(*changes.pop(0))
        for byte in pair:
            model.transmit(byte)
        model.advance(now)
        received += model.receive(now - 0.0)
    return received


def bits_of(received):
    return np.array([(byte >> j) & 1 for _, byte in received for j in range(8)], dtype=np.int8)


# the steady stream

@pytest.mark.parametrize("first_instant, latency", [(0.2, 3), (0.6, 2)])
def test_step_edges_give_the_sent_bits_at_a_known_latency(first_instant, latency):
    model = Plant(step_corner(first_instant=first_instant))
    received, sent = model.steady_stream((32, 32, 32, 32), 0, NORMAL)
    assert np.array_equal(sent, np.resize(prbs(7, 127), 254))
    assert latency_of(received, sent) == latency


def test_instant_crossing_a_ui_moves_the_latency_by_one():
    # The edge lands 2.5 UI after launch, and 0.45 UI + 10 codes of 1 ps is past 0.5 UI.
    model = Plant(step_corner(first_instant=0.45))
    early, sent = model.steady_stream((32,) * 4, 0, NORMAL)
    late, _ = model.steady_stream((32,) * 4, 10, NORMAL)
    assert latency_of(early, sent) == 3
    assert latency_of(late, sent) == 2


def test_threshold_beyond_the_levels_reads_constant():
    model = Plant(step_corner())
    received, _ = model.steady_stream((63, 63, 63, 63), 0, NORMAL)
    assert not received.any()
    received, _ = model.steady_stream((0, 0, 0, 0), 0, NORMAL)
    assert received.all()


def test_offset_sign_moves_the_trip_point():
    corner = step_corner()
    # a slicer with +0.25 V of offset needs inp - ref above 0.25 V, which no 1 reaches at code 32
    corner.offsets = np.array([0.25, 0.0, 0.0, 0.0])
    received, sent = Plant(corner).steady_stream((32,) * 4, 0, FORCE_PLUS)
    assert not received[0::2].any()
    assert np.array_equal(received[1::2], np.roll(sent, 3)[1::2])
    corner.offsets = np.array([-0.25, 0.0, 0.0, 0.0])
    received, _ = Plant(corner).steady_stream((32,) * 4, 0, FORCE_PLUS)
    assert received[0::2].all()


def test_dfe_selects_by_the_previous_decision():
    # with o- far above the high level, an odd bit after a 0 decision always reads 0
    corner = step_corner()
    model = Plant(corner)
    received, sent = model.steady_stream((32, 32, 32, 63), 0, NORMAL)
    expected = np.roll(sent, 3)
    assert np.array_equal(received[0::2], expected[0::2])
    assert np.array_equal(received[1::2], expected[1::2] & received[0::2])

    # forcing + uses o+ only, forcing - uses o- only
    received, _ = model.steady_stream((32, 32, 32, 63), 0, FORCE_PLUS)
    assert np.array_equal(received, expected)
    received, _ = model.steady_stream((32, 32, 32, 63), 0, FORCE_MINUS)
    assert not received[1::2].any()
    assert np.array_equal(received[0::2], expected[0::2])


def test_loop_unrolled_dfe_cancels_a_post_cursor():
    # A bit after a change reaches only 0.46 V or 0.54 V, so mid-level reads the previous bit.
    # After a 1 the eye spans 0.54 to 0.70 V and after a 0 it spans 0.30 to 0.46 V.
    model = Plant(step_corner(post_cursor=0.6))
    received, sent = model.steady_stream((32,) * 4, 0, NORMAL)
    assert latency_of(received, sent) == 4
    received, sent = model.steady_stream((44, 20, 44, 20), 0, NORMAL)
    assert latency_of(received, sent) == 3
    # the same thresholds on the wrong slicers fail
    received, sent = model.steady_stream((20, 44, 20, 44), 0, NORMAL)
    assert latency_of(received, sent) is None


def test_neighbour_pattern_repeats_every_127_bits():
    model = Plant(characterise.synthetic())
    values = model.steady_values(60)
    positions = model.sample_positions(60, np.arange(254, 508))
    again = model._periodic_value(positions)
    assert np.allclose(values, again)
    with pytest.raises(ValueError):
        Plant(characterise.synthetic(), neighbour_phases=(40, 40))


def test_crosstalk_reaches_the_samples():
    corner = characterise.synthetic()
    quiet = replace(corner, aggressors=mer.AggressorEdges(
        rise=[np.zeros(32 * 25)] * 2, fall=[np.zeros(32 * 25)] * 2, level=0.7, residual_rms=0.0, spu=25))
    difference = Plant(corner).steady_values(60) - Plant(quiet).steady_values(60)
    assert 1e-3 < np.abs(difference).max() < 0.03


# the closed loop

def test_closed_loop_settles_to_the_steady_stream():
    model = Plant(characterise.synthetic())
    codes = ((30, 34, 31, 33), 60, NORMAL)
    received = run(model, prbs_bytes(600, start=17), changes=[(0.0, *codes)])
    bits = bits_of(received)
    steady, _ = model.steady_stream(*codes)
    # Line bit n carries pattern index n + 17. Sample k + 144 of the steady stream has the same
    # phase as sample k and sees the same pattern index, neighbours included.
    assert model.line_phase == 17
    k = np.arange(len(bits) - 508, len(bits))
    assert np.array_equal(bits[k], steady[(k + 144) % 254])
    assert model.line_errors == 0 and model.line_locked


def test_bit_order_d0_first():
    model = Plant(characterise.synthetic())
    for byte in prbs_bytes(40, start=5):
        model.transmit(byte)
    assert model.line_confirmed and model.line_errors == 0
    assert np.array_equal(model.sent_bits(), np.resize(np.roll(PATTERN, -5), 320))

    # the same bytes sent bit 7 first are no PRBS7
    swapped = Plant(characterise.synthetic())
    for byte in prbs_bytes(40, start=5):
        swapped.transmit(int(f"{byte:08b}"[::-1], 2))
    assert not swapped.line_confirmed

    # one flipped bit in a confirmed line counts as a line error
    flipped = Plant(characterise.synthetic())
    words = prbs_bytes(40, start=5)
    words[30] ^= 4
    for byte in words:
        flipped.transmit(byte)
    assert flipped.line_errors == 1


def test_dac_step_reads_wrong_early_and_right_late():
    tau = 5e-9
    model = Plant(step_corner(tau=tau))
    words = prbs_bytes(1000)
    # with e+ forced, code 63 reads every even bit 0 and code 32 reads the sent bits once settled
    change = 60e-9
    received = run(model, words, changes=[(0.0, (63, 32, 32, 32), 0, FORCE_PLUS),
                                          (change, (32, 32, 32, 32), 0, FORCE_PLUS)])
    steady, sent = model.steady_stream((32,) * 4, 0, FORCE_PLUS)
    times = np.array([t for t, _ in received])
    bits = bits_of(received)
    word_index = np.arange(len(received))
    early = word_index[(times > change + model.word_latency) & (times < change + model.word_latency + 0.3 * tau)]
    late = word_index[times > change + model.word_latency + 25 * tau]
    assert len(early) >= 2 and len(late) >= 20

    # Until the reference has come down below the high level, even ones still read 0
    def even_ones_missed(indices):
        missed = 0
        for w in indices:
            k = 8 * w + np.arange(0, 8, 2)
            missed += int(np.sum((np.roll(sent, 3)[k % 254] == 1) & (bits[k] == 0)))
        return missed

    assert even_ones_missed(early) > 0
    assert even_ones_missed(late) == 0
    k = 8 * late[0] + np.arange(8 * len(late))
    assert np.array_equal(bits[k], steady[k % 254])


def test_delay_step_reads_wrong_early_and_right_late():
    settle = 6e-9
    model = Plant(step_corner(first_instant=0.3, delay_settle=settle))
    # from code 0 (latency 3) to code 40, 0.3 UI + 40 ps past the next UI (latency 2)
    change = 60e-9
    received = run(model, prbs_bytes(400), changes=[(change, (32,) * 4, 40, NORMAL)])
    old, sent = model.steady_stream((32,) * 4, 0, NORMAL)
    new, _ = model.steady_stream((32,) * 4, 40, NORMAL)
    times = np.array([t for t, _ in received])
    bits = bits_of(received)
    word_index = np.arange(len(received))
    # the instant ramps over the settling and passes the UI boundary a third of the way along
    early = word_index[(times > change + model.word_latency) & (times < change + model.word_latency + 0.25 * settle)]
    late = word_index[times > change + model.word_latency + settle + 1e-9]
    assert len(early) >= 2
    for w in early:
        k = 8 * w + np.arange(8)
        assert np.array_equal(bits[k], old[k % 254])
    k = 8 * late[0] + np.arange(8 * len(late))
    assert np.array_equal(bits[k], new[k % 254])

    # rx_clk follows the instant, so the words come later by the delay change
    spacing = np.diff(times)
    assert spacing.min() > 0.5 * 8 * UI
    assert times[late[-1]] - times[late[0]] == pytest.approx((late[-1] - late[0]) * 8 * UI, abs=1e-15)


def test_large_delay_jump_keeps_rx_clk_rising():
    model = Plant(step_corner())
    received = run(model, prbs_bytes(300), changes=[(20e-9, (32,) * 4, 127, NORMAL), (60e-9, (32,) * 4, 0, NORMAL)])
    spacing = np.diff([t for t, _ in received])
    assert spacing.min() > 0.5 * 8 * UI


def test_words_taken_back_come_again_under_the_new_codes():
    words = prbs_bytes(400)
    # one plant sees the change in time, the other computes ahead and takes back what it must
    direct = Plant(characterise.synthetic())
    received = run(direct, words, changes=[(100e-9, (30, 34, 31, 33), 70, NORMAL)])

    ahead = Plant(characterise.synthetic())
    ahead.transmit_many(words[:20])
    taken = []
    for cycle, pair in enumerate(zip(words[20::2], words[21::2])):
        ahead.transmit_many(pair)
        if cycle == 110:
            kept = [word for word in taken if word[0] < 100e-9 + ahead.word_latency]
            ahead.restore(taken[len(kept)][2])
            taken = kept
            ahead.change_codes(100e-9, (30, 34, 31, 33), 70, NORMAL)
        ahead.advance((cycle + 8) * 1e-9)
        taken += ahead.receive((cycle + 8) * 1e-9, saves=True)
    common = min(len(taken), len(received))
    assert common > 300 and received[common - 1][0] > 150e-9
    assert [(t, b) for t, b, _ in taken[:common]] == received[:common]


def test_asking_for_the_future_fails():
    model = Plant(characterise.synthetic())
    for byte in prbs_bytes(100):
        model.transmit(byte)
    model.advance(5e-9)
    with pytest.raises(plant.CausalityError):
        model.receive(20e-9)


def test_code_change_before_a_taken_sample_fails():
    model = Plant(characterise.synthetic())
    for byte in prbs_bytes(100):
        model.transmit(byte)
    model.advance(20e-9)
    model.receive(20e-9)
    with pytest.raises(plant.CausalityError):
        model.change_codes(10e-9, (1, 2, 3, 4), 5, NORMAL)


def test_noise_is_seeded_and_off_by_default():
    words = prbs_bytes(300)
    quiet = bits_of(run(Plant(characterise.synthetic()), words))
    first = bits_of(run(Plant(characterise.synthetic(), noise=0.05, seed=3), words))
    second = bits_of(run(Plant(characterise.synthetic(), noise=0.05, seed=3), words))
    assert np.array_equal(first, second)
    assert not np.array_equal(first, quiet)


# bad input

@pytest.mark.parametrize("damage", ["dac", "instants", "edge", "json"])
def test_garbled_characterisation_fails(tmp_path, damage):
    corner = characterise.synthetic()
    data = corner.to_dict()
    if damage == "dac":
        data["dac_map"] = data["dac_map"][:40]
    elif damage == "instants":
        data["even_instant"][5] = "x"
    elif damage == "edge":
        data["victim"]["rise_00"] = data["victim"]["rise_00"][:-3]
    path = tmp_path / "plant.json"
    text = json.dumps(data)
    path.write_text(text[:len(text) // 2] if damage == "json" else text)
    with pytest.raises(ValueError):
        Plant(characterise.Characterisation.from_json(path))


def test_bad_codes_fail():
    model = Plant(characterise.synthetic())
    with pytest.raises(ValueError):
        model.steady_stream((32, 32, 32, 64), 0, NORMAL)
    with pytest.raises(ValueError):
        model.steady_stream((32, 32, 32, 32), 128, NORMAL)
    with pytest.raises(ValueError):
        model.steady_stream((32, 32, 32, 32), 0, 3)
    with pytest.raises(ValueError):
        model.transmit(256)


# the ZQ comparator

def zq_corner(**tables):
    """step_corner with linear ZQ margins of 4 mV a code, through zero half a code below `centre`."""
    codes = {"pull_up": 96, "termination": 256, "slew": 32}
    centre = {"pull_up": 49, "termination": 97, "slew": 16}
    zq = {replica: 0.004 * (np.arange(size) - centre[replica] + 0.5) for replica, size in codes.items()}
    # the pull-down balances at twice the pull-up copy's units
    zq["pull_down"] = np.array([0.004 * (np.arange(96) - 2 * units + 0.5) for units in range(48)])
    zq["reference_v"] = {"pull_up": 0.35, "termination": 0.35, "pull_down": 0.28, "slew": 0.35}
    zq.update(tables)
    return replace(step_corner(), zq=zq)


@pytest.mark.parametrize("offset, swap, boundary", [(0.0, 0, 49), (0.0, 1, 49), (0.009, 0, 47), (0.009, 1, 51),
                                                    (-0.009, 0, 51), (-0.009, 1, 47)])
def test_zq_offset_turns_with_swap(offset, swap, boundary):
    model = Plant(zq_corner(), zq_offset=offset)
    assert model.zq_strong("pull_up", boundary, swap=swap)
    assert not model.zq_strong("pull_up", boundary - 1, swap=swap)


@pytest.mark.parametrize("zpu_units, boundary", [(10, 20), (24, 48), (30, 60)])
def test_zq_pull_down_against_the_pull_up_copy(zpu_units, boundary):
    model = Plant(zq_corner())
    assert model.zq_strong("pull_down", boundary, zpu_units)
    assert not model.zq_strong("pull_down", boundary - 1, zpu_units)


def test_zq_without_tables_fails():
    with pytest.raises(ValueError):
        Plant(step_corner()).zq_strong("pull_up", 10)


@pytest.mark.parametrize("call", [("pull_up", 96), ("termination", -1), ("slew", 32), ("pull_down", 40),
                                  ("pull_down", 40, 48), ("pull_up", 10, None, 2), ("drive", 3)])
def test_zq_bad_comparison_fails(call):
    with pytest.raises(ValueError):
        Plant(zq_corner()).zq_strong(*call)


def test_zq_tables_survive_the_record(tmp_path):
    corner = zq_corner()
    corner.to_json(tmp_path / "plant.json")
    again = characterise.Characterisation.from_json(tmp_path / "plant.json")
    for replica in ("pull_up", "termination", "pull_down", "slew"):
        assert np.array_equal(again.zq[replica], corner.zq[replica])
    assert again.zq["reference_v"] == corner.zq["reference_v"]
    assert "zq" not in step_corner().to_dict()


@pytest.mark.parametrize("damage", ["short", "missing", "rows", "nan", "reference", "text"])
def test_garbled_zq_tables_fail(damage):
    zq = dict(zq_corner().zq)
    if damage == "short":
        zq["termination"] = zq["termination"][:255]
    elif damage == "missing":
        del zq["slew"]
    elif damage == "rows":
        zq["pull_down"] = zq["pull_down"][:47]
    elif damage == "nan":
        zq["pull_up"] = np.where(np.arange(96) == 7, np.nan, zq["pull_up"])
    elif damage == "reference":
        zq["reference_v"] = {"pull_up": 0.35}
    else:
        zq["slew"] = ["x"] * 32
    with pytest.raises(ValueError):
        replace(step_corner(), zq=zq)


def test_synthetic_zq_tables_track_the_corner():
    counts = {}
    for corner in ("ff", "tt", "ss"):
        found = training.zq_calibrate(Plant(characterise.synthetic(corner)).zq_strong)
        counts[corner] = found
        assert found.comparisons <= 70
    # mostly resistor legs move a little, the transistor-only slew replica more
    assert counts["ff"].zpu_units < counts["tt"].zpu_units == 24 < counts["ss"].zpu_units
    assert counts["ff"].ztt < counts["tt"].ztt < counts["ss"].ztt
    assert [training.slew_setting(counts[corner].slew_units) for corner in ("ff", "tt", "ss")] == [0, 1, 2]


# driver streams

def nrz_cycles(data):
    """tx_data of each cycle in NRZ: the bits on a and b, the post copies inverted and swapped."""
    cycles, previous = [], 0
    for byte in data:
        post = ~((byte << 1 | previous) & 0xFF) & 0xFF
        cycles.append(byte | byte << 8 | post << 16 | post << 24)
        previous = byte >> 7
    return cycles


def test_nrz_plant_takes_stream_a():
    data = prbs_bytes(64)
    streams, bytes_only = Plant(step_corner()), Plant(step_corner())
    streams.transmit_streams(nrz_cycles(data))
    bytes_only.transmit_many(data)
    assert np.array_equal(streams.sent_bits(), bytes_only.sent_bits())
    assert streams.line_confirmed and not streams.slips


def test_nrz_streams_a_and_b_apart_fail():
    cycles = nrz_cycles(prbs_bytes(8))
    cycles[5] ^= 1 << 12
    with pytest.raises(plant.StreamError):
        Plant(step_corner()).transmit_streams(cycles)


def test_follower_locks_confirms_and_reports_a_slip_once():
    bits = np.resize(np.roll(PATTERN, -40), 600)
    bits[400] ^= 1
    follower = plant.Prbs7Follower()
    slips = []
    for start in range(0, 600, 37):
        slips += follower.feed(bits[start:start + 37])
    assert slips == [400]
    assert follower.confirmed and follower.phase == 40


def test_follower_slip_before_a_whole_period_is_a_relock():
    bits = np.resize(PATTERN, 400)
    bits[60] ^= 1
    follower = plant.Prbs7Follower()
    assert follower.feed(bits) == []
    assert follower.confirmed


def test_follower_skips_missing_bits():
    bits = np.resize(PATTERN, 400).astype(np.int8)
    bits[200:210] = -1
    follower = plant.Prbs7Follower()
    assert follower.feed(bits) == [200]
    assert follower.confirmed and follower.steady_from == 210


# the PAM3 plant on the model's edges of an ideal driver without FFE, levels 0.3, 0.5 and 0.7 V

def pam3_corner(**options):
    return pam3mer.with_synthetic_pam3(step_corner(**dict(dict(tau=1e-12, delay_settle=1e-12), **options)),
                                       weight=0, share=16)


def pam3_cycles(symbols, a_before=0, b_before=0):
    a, b = ternary.thermometer(symbols)
    a_post, b_post = ternary.post_streams(a, b, a_before, b_before)
    packed = [np.packbits(stream.reshape(-1, 8), axis=1, bitorder="little").ravel().astype(np.uint32)
              for stream in (a, b, a_post, b_post)]
    return list(packed[0] | packed[1] << 8 | packed[2] << 16 | packed[3] << 24)


def pam3_run(model, symbols, thr=(42, 22, 42, 22), dly=0, mode=plant.PAM3_MODE):
    """Symbols out a cycle at a time, as the bench sends them, and the symbols decided."""
    model.change_codes(0.0, thr, dly, mode)
    cycles = pam3_cycles(symbols)
    received = []
    for n in range(0, len(cycles), 2):
        model.transmit_streams(cycles[n:n + 2])
        now = (n + 2) * 8 * UI
        model.advance(now)
        received += [value for _, value in model.receive(now - 40 * UI)]
    upper = np.array([(value >> j) & 1 for value in received for j in range(8)], dtype=np.int8)
    lower = np.array([(value >> j) & 1 for value in received for j in range(8, 16)], dtype=np.int8)
    return ternary.symbols_from_decisions(upper, lower), upper, lower


def test_pam3_plant_decides_three_levels_at_a_known_latency():
    symbols = np.resize(plant.CODED, 254 * 4)
    decided, _, _ = pam3_run(plant.Pam3Plant(pam3_corner()), symbols)
    # clk_e samples 0.2 UI and clk_o 1.2 UI after launch, so sample k holds symbol k - 3
    assert np.array_equal(decided[3:600], symbols[:597])


def test_pam3_thresholds_split_upper_and_lower():
    symbols = np.resize(plant.CODED, 1016)
    # the upper threshold above the high level reads no high, the lower below the low level reads no low
    _, upper, lower = pam3_run(plant.Pam3Plant(pam3_corner()), symbols, thr=(63, 0, 63, 0))
    assert not upper.any() and lower[3:].all()
    _, upper, lower = pam3_run(plant.Pam3Plant(pam3_corner()), symbols, thr=(42, 22, 42, 22))
    assert np.array_equal(upper[3:400], (symbols[:397] == ternary.HIGH).astype(np.int8))
    assert np.array_equal(lower[3:400], (symbols[:397] >= ternary.MID).astype(np.int8))


def test_pam3_nrz_modes_read_the_plus_or_minus_slicer():
    symbols = np.resize(2 * PATTERN, 600).astype(np.int8)
    decided, upper, lower = pam3_run(plant.Pam3Plant(pam3_corner()), symbols, thr=(32, 32, 32, 32),
                                     mode=FORCE_PLUS)
    assert np.array_equal(upper[3:500], PATTERN[np.arange(497) % 127]) and not lower.any()
    _, upper, lower = pam3_run(plant.Pam3Plant(pam3_corner()), symbols, thr=(63, 32, 63, 32), mode=FORCE_MINUS)
    assert np.array_equal(upper[3:500], PATTERN[np.arange(497) % 127]) and not lower.any()
    _, upper, _ = pam3_run(plant.Pam3Plant(pam3_corner()), symbols, thr=(32, 32, 32, 32), mode=NORMAL)
    assert np.array_equal(upper[3:500], PATTERN[np.arange(497) % 127])


def test_pam3_line_check_follows_3b2s_and_counts_invalid_pairs():
    model = plant.Pam3Plant(pam3_corner())
    symbols = np.resize(plant.CODED, 800).astype(np.int8)
    model.transmit_streams(pam3_cycles(symbols[:400]))
    assert model.line_mode == ("coded", 0) and model.invalid_pairs == 0
    broken = symbols[400:].copy()
    broken[10:12] = ternary.LOW
    model.transmit_streams(pam3_cycles(broken, *(int(s[0]) for s in ternary.thermometer(symbols[399:400]))))
    assert model.invalid_pairs == 1 and model.slips == [410]


def test_pam3_line_check_takes_the_pair_phase_and_the_two_level_stream():
    model = plant.Pam3Plant(pam3_corner())
    odd = np.concatenate([[ternary.HIGH], np.resize(plant.CODED, 600)]).astype(np.int8)
    model.transmit_streams(pam3_cycles(odd[:600]))
    assert model.line_mode == ("coded", 1)
    two_level = plant.Pam3Plant(pam3_corner())
    two_level.transmit_streams(pam3_cycles(np.resize(2 * PATTERN, 400).astype(np.int8)))
    assert two_level.line_mode == ("two_level", None) and two_level.invalid_pairs == 0


def test_pam3_stream_slip_stops_the_plant():
    cycles = pam3_cycles(np.resize(plant.CODED, 64))
    cycles[3] ^= 1 << 20
    with pytest.raises(plant.StreamError):
        plant.Pam3Plant(pam3_corner()).transmit_streams(cycles)


def test_pam3_forced_word_reads_low():
    model = plant.Pam3Plant(pam3_corner())
    model.force_low(20)
    decided, _, _ = pam3_run(model, np.resize(plant.CODED, 1016))
    assert not decided[160:168].any() and decided[168:176].any()


def test_pam3_steady_decisions_match_the_closed_loop():
    model = plant.Pam3Plant(pam3_corner())
    upper, lower, symbols = model.steady_symbols((42, 22, 42, 22), 0)
    decided = ternary.symbols_from_decisions(upper, lower)
    assert np.array_equal(decided, np.roll(symbols, 3))


def test_plant_for_picks_by_the_pam3_section():
    assert type(plant.plant_for(step_corner())) is Plant
    assert type(plant.plant_for(pam3_corner())) is plant.Pam3Plant


def test_pam3_post_tap_inverted_without_the_swap_stops_the_plant():
    symbols = np.resize(plant.CODED, 64)
    a, b = ternary.thermometer(symbols)
    a_post = np.concatenate([[1], 1 - a[:-1]]).astype(np.int8)
    b_post = np.concatenate([[1], 1 - b[:-1]]).astype(np.int8)
    packed = [np.packbits(stream.reshape(-1, 8), axis=1, bitorder="little").ravel().astype(np.uint32)
              for stream in (a, b, a_post, b_post)]
    cycles = list(packed[0] | packed[1] << 8 | packed[2] << 16 | packed[3] << 24)
    with pytest.raises(plant.StreamError, match="post"):
        plant.Pam3Plant(pam3_corner()).transmit_streams(cycles)


def test_pam3_reset_cycles_pass_and_lead_into_the_line():
    model = plant.Pam3Plant(pam3_corner())
    model.transmit_streams([0, 0, 0])
    model.transmit_streams(pam3_cycles(np.resize(plant.CODED, 64)))
    assert model.line_bits == 88 and np.array_equal(model.sent_bits()[:24], np.zeros(24))


def test_pam3_plant_with_the_nrz_driver_reads_as_the_nrz_plant():
    corner = pam3_corner(tau=1e-9)
    data = prbs_bytes(400)
    nrz = [byte for _, byte in run(Plant(corner), data, [(0.0, (32, 32, 32, 32), 3, NORMAL)])]
    model = plant.Pam3Plant(corner, nrz_driver=True)
    model.change_codes(0.0, (32, 32, 32, 32), 3, NORMAL)
    cycles = nrz_cycles(data)
    received = []
    for n in range(0, len(cycles), 2):
        model.transmit_streams(cycles[n:n + 2])
        now = (n + 2) * 8 * UI
        model.advance(now)
        received += [value for _, value in model.receive(now - 40 * UI)]
    count = min(len(received), len(nrz))
    assert count > 300 and received[:count] == nrz[:count]
    model.set_driver(True)
    assert model.driver_changes[-1] == (model.line_bits, True)


def test_pam3_dac_step_reads_wrong_early_and_right_late():
    # the upper references start at the top code and step to the middle of the upper eye at 40 ns
    model = plant.Pam3Plant(pam3_corner(tau=2e-9))
    model.change_codes(0.0, (63, 22, 63, 22), 0, plant.PAM3_MODE)
    symbols = np.resize(plant.CODED, 254 * 8)
    cycles = pam3_cycles(symbols)
    received = []
    for n in range(0, len(cycles), 2):
        model.transmit_streams(cycles[n:n + 2])
        now = (n + 2) * 8 * UI
        if n == 80:
            model.change_codes(40e-9, (42, 22, 42, 22), 0, plant.PAM3_MODE)
        model.advance(now)
        received += [value for _, value in model.receive(now - 40 * UI)]
    upper = np.array([(value >> j) & 1 for value in received for j in range(8)], dtype=np.int8)
    step = int(40e-9 / UI)
    wanted = (symbols[:len(upper) - 3] == ternary.HIGH).astype(np.int8)
    # The reset codes settle to the top code by 20 ns. The step of 0.21 V falls under the 0.1 V
    # between the upper reference and the high level 2 ns ln 2.1 = 1.48 ns (23.7 UI) after it.
    first = step + int(np.argmax(upper[step:]))
    assert not upper[int(20e-9 / UI):step].any() and upper[:int(2e-9 / UI)].any()
    assert 22 <= first - step <= 28
    late = step + int(20e-9 / UI)
    assert np.array_equal(upper[late + 3:], wanted[late:len(upper) - 3])


def test_pam3_plant_switches_driver_between_nrz_and_pam3():
    model = plant.Pam3Plant(pam3_corner(), nrz_driver=True)
    model.change_codes(0.0, (32, 32, 32, 32), 0, NORMAL)
    nrz = nrz_cycles(prbs_bytes(120))
    last = int(PATTERN[(8 * 120 - 1) % 127])
    coded = pam3_cycles(np.resize(plant.CODED, 8 * 120), last, last)
    received = []
    for n in range(0, 240, 2):
        if n == 120:
            model.set_driver(True)
            model.change_codes(n * 8 * UI, (42, 22, 42, 22), 0, plant.PAM3_MODE)
        model.transmit_streams((nrz if n < 120 else coded)[n % 120:n % 120 + 2])
        now = (n + 2) * 8 * UI
        model.advance(now)
        received += [value for _, value in model.receive(now - 40 * UI)]
    upper = np.array([(value >> j) & 1 for value in received for j in range(8)], dtype=np.int8)
    lower = np.array([(value >> j) & 1 for value in received for j in range(8, 16)], dtype=np.int8)
    decided = ternary.symbols_from_decisions(upper, lower)
    # NRZ words first, the bits on the + slicers and nothing below; then the 3b2s symbols
    assert np.array_equal(upper[3:900], PATTERN[np.arange(897) % 127]) and not lower[:900].any()
    sent = model.sent_bits()
    start = 8 * 120 + 40
    assert np.array_equal(decided[start:], sent[start - 3:len(decided) - 3])


# a PAM3 record without NRZ edges, as the pam3 bench writes it

def pam3_record_pair():
    from pathlib import Path

    record = characterise.Characterisation.from_json(Path(__file__).parent / "cases" / "pam3_plant_tt.json")
    return record, replace(record, victim=None, aggressors=None)


def tx_cycles(symbols):
    a, b = ternary.thermometer(symbols)
    a_post, b_post = ternary.post_streams(a, b, 1, 1)
    streams = [np.packbits(stream.reshape(-1, 8), axis=1, bitorder="little").ravel().astype(np.uint32)
               for stream in (a, b, a_post, b_post)]
    return streams[0] | streams[1] << 8 | streams[2] << 16 | streams[3] << 24


def test_pam3_plant_needs_no_nrz_edges():
    full, bare = pam3_record_pair()
    reference = [training.train(plant.Pam3Plant(record), training.Settings(zq_bypass=False), pam3=True)
                 for record in (full, bare)]
    assert reference[0].state == reference[1].state == "READY"
    assert reference[0].thr_codes == reference[1].thr_codes and reference[0].dly_code == reference[1].dly_code
    assert reference[0].open_ranges == reference[1].open_ranges

    # the closed loop: the same words for the same streams and codes
    symbols = ternary.encode(prbs(7, 3 * 256))
    received = []
    for record in (full, bare):
        line = plant.Pam3Plant(record)
        line.change_codes(0.0, reference[0].thr_codes, reference[0].dly_code, plant.PAM3_MODE)
        line.transmit_streams(tx_cycles(symbols))
        line.advance(1e-6)
        received.append(line.receive(480 * UI))
    assert len(received[0]) > 40 and received[0] == received[1]


def test_nrz_uses_of_a_record_without_nrz_edges_fail():
    from dilinkscan import ffe

    full, bare = pam3_record_pair()
    with pytest.raises(ValueError, match="no NRZ edges"):
        Plant(bare)
    with pytest.raises(ValueError, match="no NRZ edges"):
        plant.Pam3Plant(bare, nrz_driver=True)
    with pytest.raises(ValueError, match="no NRZ edges"):
        plant.Pam3Plant(bare, ffe_weight=4)
    assert ffe.pam3_section(bare, full.pam3.weight, full.pam3.share) is bare.pam3
    with pytest.raises(ValueError, match="no NRZ rise"):
        ffe.pam3_section(bare, full.pam3.weight + 1, full.pam3.share)
    ffe.pam3_section(full, full.pam3.weight + 1, full.pam3.share)
    with pytest.raises(ValueError, match="no NRZ edges"):
        pam3mer.synthetic_pam3(bare)
