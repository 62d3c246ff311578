from pathlib import Path

import numpy as np
import pytest

from dilinkscan import mer
from dilinkscan.characterise import Characterisation
from dilinkscan.prbs import prbs

CASES = Path(__file__).parent / "cases"
SPU = 8
LENGTH_UI = 24
START = 13


def reference_waveform(level, edges, bits, spu, start, count, order=2):
    """Bit by bit sum of held edges, written out plainly as a yardstick."""
    v = np.full(count, float(level))
    history = [bits[0], bits[0]] + list(bits)
    for n in range(1, len(bits)):
        earlier, before, now = history[n], history[n + 1], history[n + 2]
        if before == now:
            continue
        if order == 2:
            kind = ("rise_%d0" if now else "fall_%d1") % earlier
        else:
            kind = "rise" if now else "fall"
        edge = edges[kind]
        launch = start + n * spu
        if launch >= count:
            break
        span = min(len(edge), count - launch)
        v[launch:launch + span] += edge[:span]
        v[launch + len(edge):] += edge[-1]
    return v


def rc_step(spu, length_ui, tau_ui):
    j = np.arange(length_ui * spu)
    return 1.0 - np.exp(-j / (tau_ui * spu))


def nonlinear_edges():
    step = rc_step(SPU, LENGTH_UI, 1.2)
    j = np.arange(LENGTH_UI * SPU)
    bump = 0.04 * (j / 10.0) * np.exp(1 - j / 10.0)
    return {
        "rise_00": 0.42 * step,
        "rise_10": 0.42 * step + bump,
        "fall_11": -0.42 * rc_step(SPU, LENGTH_UI, 0.8),
        "fall_01": -0.42 * rc_step(SPU, LENGTH_UI, 0.8) - 0.5 * bump,
    }, bump


# edge extraction

def switching_neighbours(count=300):
    """Two neighbours on their own sequences; with no crosstalk, their edges must come out zero."""
    return [prbs(11, count, seed=0x3C1), prbs(15, count, seed=0x0F3)]


def extract(v, bits, neighbours, **options):
    """The joint extraction with every edge free over LENGTH_UI and held after it."""
    return mer.extract_edges(v, bits, neighbours, SPU, START, LENGTH_UI, LENGTH_UI, LENGTH_UI + 1, **options)


def test_linear_channel_gives_the_step():
    bits = prbs(9, 300)
    count = START + len(bits) * SPU
    low, swing = 0.28, 0.42

    # NRZ through a discrete first-order RC
    a = np.exp(-1.0 / (1.2 * SPU))
    drive = np.empty(count)
    drive[:START] = bits[0]
    drive[START:] = np.repeat(bits, SPU)
    v = np.empty(count)
    v[0] = low + swing * drive[0]
    for k in range(1, count):
        v[k] = a * v[k - 1] + (1 - a) * (low + swing * drive[k - 1])

    # the channel's step, which a one-sample lag starts at zero
    step = swing * (1 - a ** np.arange((LENGTH_UI + 1) * SPU))

    edges, crosstalk = extract(v, bits, switching_neighbours())
    assert edges.level == pytest.approx(low + swing * bits[0], abs=1e-6)
    for kind, sign in (("rise_00", 1), ("rise_10", 1), ("fall_11", -1), ("fall_01", -1)):
        np.testing.assert_allclose(getattr(edges, kind)[:LENGTH_UI * SPU], sign * step[:LENGTH_UI * SPU], atol=1e-6)
    np.testing.assert_allclose(np.concatenate(crosstalk.rise + crosstalk.fall), 0.0, atol=1e-6)
    assert edges.residual_rms < 1e-6


def test_rise_after_10_is_told_from_rise_after_00():
    bits = prbs(9, 300)
    count = START + len(bits) * SPU
    edges, bump = nonlinear_edges()
    v = reference_waveform(0.49, edges, bits, SPU, START, count)

    found, _ = extract(v, bits, switching_neighbours())
    assert found.level == pytest.approx(0.49, abs=1e-8)
    for kind, edge in edges.items():
        np.testing.assert_allclose(getattr(found, kind)[:-SPU], edge, atol=1e-6, err_msg=kind)
    np.testing.assert_allclose(found.rise_10[:-SPU] - found.rise_00[:-SPU], bump, atol=1e-6)
    np.testing.assert_allclose(found.fall_01[:-SPU] - found.fall_11[:-SPU], -0.5 * bump, atol=1e-6)

    # swapped at the source
    swapped = dict(edges, rise_00=edges["rise_10"], rise_10=edges["rise_00"])
    v = reference_waveform(0.49, swapped, bits, SPU, START, count)
    found, _ = extract(v, bits, switching_neighbours())
    np.testing.assert_allclose(found.rise_00[:-SPU], edges["rise_10"], atol=1e-6)
    assert np.max(np.abs(found.rise_00[:-SPU] - edges["rise_00"])) > 0.03


def aggressor_case():
    crosstalk = rc_step(SPU, LENGTH_UI, 0.6) * np.exp(-np.arange(LENGTH_UI * SPU) / (2.0 * SPU))
    edges = [
        {"rise": 0.012 * crosstalk, "fall": -0.009 * crosstalk},
        {"rise": 0.004 * crosstalk - 0.001 * rc_step(SPU, LENGTH_UI, 2.0),
         "fall": -0.007 * crosstalk + 0.001 * rc_step(SPU, LENGTH_UI, 2.0)},
    ]
    sequences = [prbs(11, 300, seed=0x3C1), prbs(15, 300, seed=0x5A1)]
    return edges, sequences


def test_superpose_reproduces_the_source():
    bits = prbs(9, 300)
    count = START + len(bits) * SPU
    edges, _ = nonlinear_edges()
    crosstalk, sequences = aggressor_case()
    victim_alone = reference_waveform(0.70, edges, bits, SPU, START, count)
    neighbours = [reference_waveform(0.0, e, s, SPU, START, count, order=0)
                  for e, s in zip(crosstalk, sequences)]
    source = victim_alone + sum(neighbours)

    victim, aggressors = extract(source, bits, sequences)
    model = mer.superpose(victim, bits, aggressors, sequences, SPU, START, count)
    np.testing.assert_allclose(model, source, atol=1e-6)

    quiet = mer.superpose(victim, bits, None, [], SPU, START, count)
    np.testing.assert_allclose(quiet, victim_alone, atol=1e-6)
    assert np.max(np.abs(model - quiet)) > 0.005


def test_superpose_of_given_edges_matches_reference():
    bits = prbs(7, 200, seed=0x55)
    count = START + len(bits) * SPU - 5
    edges, _ = nonlinear_edges()
    victim = mer.VictimEdges(level=0.28, residual_rms=0.0, spu=SPU, **edges)
    model = mer.superpose(victim, bits, None, [], SPU, START, count)
    np.testing.assert_allclose(model, reference_waveform(0.28, edges, bits, SPU, START, count), atol=1e-12)


# the edge table

def plain_sum(rows, codes, spu, newest, delays):
    """Every launched edge interpolated at each instant and added up, one at a time."""
    samples = np.arange(rows.shape[1])
    values = np.zeros((len(newest), len(delays)))
    for p, n in enumerate(newest):
        for m in range(n + 1):
            if codes[m] >= 0:
                at = (n - m + np.asarray(delays)) * spu
                values[p] += np.interp(at, samples, rows[codes[m]], left=0.0, right=rows[codes[m]][-1])
    return values


def fixture_rows():
    c = Characterisation.from_json(CASES / "plant_tt.json")
    victim = c.victim
    return np.array([victim.rise_00, victim.rise_10, victim.fall_11, victim.fall_01]), c.spu


def test_edge_table_matches_a_plain_sum_between_samples():
    rows, spu = fixture_rows()
    bits = np.concatenate([[1, 1], prbs(7, 150, seed=0x21)])
    codes = mer.victim_codes(bits)
    assert list(np.flatnonzero(codes >= 0)) == sorted(np.concatenate(list(mer.victim_transitions(bits).values())))
    edges = mer.EdgeTable(rows, spu)
    delays = np.array([-0.6, 0.0, 0.37, 1.52, 3.9])
    table = edges.table(delays)
    newest = np.array([0, 1, 5, 60, 61, 140, 151])
    values = edges.values(table, edges.indicators(codes, table), newest)
    np.testing.assert_allclose(values, plain_sum(rows, codes, spu, newest, delays), atol=1e-12)

    # one delay a point picks the same values
    samples = np.arange(spu) / spu
    table = edges.table(samples, (0, rows.shape[1] // spu))
    which = np.array([0, 3, 24, 11, 7, 19, 2])
    window = np.stack([np.where(n - np.arange(table.high) >= 0, codes[np.maximum(n - np.arange(table.high), 0)], -1)
                       for n in newest])
    moving = mer.EdgeTable.at(table, window, which)
    settled = plain_sum(rows, codes, spu, newest, samples)[np.arange(len(newest)), which]
    held = [sum(rows[codes[m]][-1] for m in range(n - table.high + 1) if codes[m] >= 0) for n in newest]
    np.testing.assert_allclose(moving + held, settled, atol=1e-12)


def test_edge_table_inputs_are_checked():
    rows, spu = fixture_rows()
    edges = mer.EdgeTable(rows, spu)
    codes = mer.victim_codes(prbs(7, 40))
    table = edges.table(np.array([0.5]))
    with pytest.raises(ValueError, match="outside"):
        edges.values(table, edges.indicators(codes, table), np.array([3, 40]))
    with pytest.raises(ValueError, match="finite"):
        mer.EdgeTable(np.where(rows == rows[0, 300], np.nan, rows), spu)


# sampling and decisions

CENTRES = {"even+": 0.530, "even-": 0.450, "odd+": 0.545, "odd-": 0.440}


def flat_eye(bits, spu, amplitude):
    """Each bit sits at its slicer's centre, plus or minus amplitude, for its whole UI."""
    level = np.empty(len(bits))
    for n in range(len(bits)):
        previous = bits[n - 1] if n else bits[0]
        name = mer.SLICERS[mer.slicer_used(n % 2, previous)]
        level[n] = CENTRES[name] + (amplitude if bits[n] else -amplitude)
    return np.repeat(level, spu)


def test_transition_types_by_the_two_bits_before():
    # The line is settled at bit 0 before the sequence, so bit 1 rises after 00
    types = mer.victim_transitions([0, 1, 0, 1, 1, 0, 0, 1])
    assert {kind: n.tolist() for kind, n in types.items()} == {
        "rise_00": [1, 7], "rise_10": [3], "fall_11": [5], "fall_01": [2]}
    types = mer.victim_transitions([1, 0, 1, 0, 0])
    assert {kind: n.tolist() for kind, n in types.items()} == {
        "rise_00": [], "rise_10": [2], "fall_11": [1], "fall_01": [3]}


def test_each_phase_samples_at_its_own_instant():
    instants = mer.bit_instants(3.5, 14.0, 8, 5)
    np.testing.assert_allclose(instants, [3.5, 14.0, 19.5, 30.0, 35.5])

    # linear between samples, and bits past the waveform left out
    ramp = 0.01 * np.arange(32)
    samples = mer.sample_bits(ramp, [0, 1, 1, 0, 1], instants)
    assert samples.index.tolist() == [1, 2, 3]
    np.testing.assert_allclose(samples.values, [0.140, 0.195, 0.300])
    assert samples.previous.tolist() == [0, 1, 1]


def test_openings_and_decisions_per_slicer():
    bits = prbs(7, 127)
    v = flat_eye(bits, SPU, 0.05)
    samples = mer.sample_bits(v, bits, mer.bit_instants(4.0, 12.0, SPU, len(bits)))
    assert samples.index[0] == 1 and samples.index[-1] == len(bits) - 1

    openings = mer.dfe_openings(samples)
    for name, centre in CENTRES.items():
        assert openings[name].lo == pytest.approx(centre + 0.05)
        assert openings[name].hi == pytest.approx(centre - 0.05)

    # pooled over both phases, the + side is 0.580 - 0.495
    assert mer.dfe_eye_height(samples) == pytest.approx(0.085)

    references = [CENTRES[name] for name in mer.SLICERS]
    assert np.array_equal(mer.predicted_decisions(samples, references, np.zeros(4)), samples.bits)
    assert mer.samples_margin(samples, references, np.zeros(4)) == pytest.approx(0.05)

    # + and - swapped on each phase
    swapped = [references[1], references[0], references[3], references[2]]
    assert np.count_nonzero(mer.predicted_decisions(samples, swapped, np.zeros(4)) != samples.bits) > 0

    # A wrong decision picks the wrong slicer for the next bit, as in dfe_select
    k = np.flatnonzero((samples.bits[:-1] == 0) & (samples.bits[1:] == 1))[3]
    upset = mer.Samples(samples.index, samples.instants, samples.values.copy(), samples.bits, samples.previous)
    upset.values[k] = 0.9
    errors = np.flatnonzero(mer.predicted_decisions(upset, references, np.zeros(4)) != samples.bits)
    assert errors.tolist() == [k, k + 1]

    # even- reference 30 mV low, made good by its offset
    references[1] -= 0.03
    offsets = np.array([0.0, 0.03, 0.0, 0.0])
    assert np.array_equal(mer.predicted_decisions(samples, references, offsets), samples.bits)
    assert mer.samples_margin(samples, references, offsets) == pytest.approx(0.05)
    assert np.count_nonzero(mer.predicted_decisions(samples, references, -offsets) != samples.bits) > 0
    assert mer.samples_margin(samples, references, -offsets) == pytest.approx(-0.01)


# training

GAINS = np.array([0.0048, 0.0050, 0.0046, 0.0049])
OFFSETS = np.array([0.025, -0.008, 0.004, -0.011])
EXPECTED_CODES = (35, 26, 43, 24)
SLOPE = 0.002
ODD_SKEW = 5
SPU_TRAINING = 160


def triangle_eye(bits, peak_code, narrow, shift):
    """Eye whose narrow slicer class peaks at peak_code and the others `shift` codes away.

    Code c samples the even bits at sample 16 + c of their UI and the odd bits
    ODD_SKEW samples later, so one code is one sample.
    """
    j = np.arange(SPU_TRAINING)
    v = np.empty((len(bits), SPU_TRAINING))
    for n in range(len(bits)):
        previous = bits[n - 1] if n else bits[0]
        name = mer.SLICERS[mer.slicer_used(n % 2, previous)]
        peak = 16 + peak_code + ODD_SKEW * (n % 2)
        if name == narrow:
            amplitude = 0.06 - SLOPE * np.abs(j - peak)
        else:
            amplitude = 0.15 - SLOPE * np.abs(j - peak - shift)
        v[n] = CENTRES[name] + (amplitude if bits[n] else -amplitude)
    return v.ravel()


def training_inputs(peak_code, narrow, shift):
    bits = prbs(7, 254)
    waveform = triangle_eye(bits, peak_code, narrow, shift)
    codes = np.arange(mer.DELAY_CODES)
    even = 16.0 + codes
    odd = SPU_TRAINING + 16.0 + ODD_SKEW + codes
    dac = 0.49 + GAINS[:, None] * (np.arange(mer.THRESHOLD_CODES)[None, :] - 32)
    return waveform, bits, even, odd, dac


@pytest.mark.parametrize("peak_code, narrow, shift", [(40, "even+", 10), (90, "odd-", -10)])
def test_choose_codes_finds_the_centre(peak_code, narrow, shift):
    waveform, bits, even, odd, dac = training_inputs(peak_code, narrow, shift)
    training = mer.choose_codes(waveform, bits, SPU_TRAINING, even, odd, dac, OFFSETS)

    assert abs(training.delay_code - peak_code) <= 1
    assert training.threshold_codes == EXPECTED_CODES
    assert training.worst_half_opening[peak_code] == pytest.approx(0.06)
    assert training.eye_height == pytest.approx(0.12, abs=2 * SLOPE)

    # narrow class sets the margin, less its code's rounding
    s = mer.SLICERS.index(narrow)
    rounding = abs(CENTRES[narrow] - dac[s, EXPECTED_CODES[s]] - OFFSETS[s])
    assert training.decision_margin == pytest.approx(0.06 - rounding, abs=2 * SLOPE)
    assert 0.0 < rounding < 0.0025


def test_choose_codes_with_offset_sign_slipped_moves_codes():
    waveform, bits, even, odd, dac = training_inputs(40, "even+", 10)
    training = mer.choose_codes(waveform, bits, SPU_TRAINING, even, odd, dac, -OFFSETS)
    assert training.threshold_codes[0] != EXPECTED_CODES[0]


@pytest.mark.parametrize("flip", [False, True])
def test_delay_centre_is_the_widest_run_not_the_peak(flip):
    worst = np.full(mer.DELAY_CODES, -0.01)
    worst[10:51] = 0.04
    worst[100:103] = 0.07
    if flip:
        worst = worst[::-1]
    assert mer.centre_delay_code(worst) == (97 if flip else 30)


def test_closed_eye_is_refused():
    with pytest.raises(ValueError, match="closed"):
        mer.centre_delay_code(np.full(mer.DELAY_CODES, -0.02))


# garbled inputs

def test_garbled_inputs_fail():
    bits = prbs(9, 300)
    count = START + len(bits) * SPU
    edges, _ = nonlinear_edges()
    v = reference_waveform(0.49, edges, bits, SPU, START, count)
    neighbours = switching_neighbours()

    with pytest.raises(ValueError, match="ends before"):
        extract(v[:START + 10 * SPU], bits[:10], [n[:10] for n in neighbours])
    with pytest.raises(ValueError, match="bits"):
        extract(v, bits[:200], neighbours)
    with pytest.raises(ValueError, match="non-finite"):
        extract(np.where(np.arange(count) == 500, np.nan, v), bits, neighbours)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        extract(v, np.where(np.arange(len(bits)) == 7, 2, bits), neighbours)
    with pytest.raises(ValueError, match="integer"):
        mer.extract_edges(v, bits, neighbours, 8.5, START, LENGTH_UI, LENGTH_UI, LENGTH_UI + 1)

    # 0011 repeated never rises after 10
    pattern = np.tile([0, 0, 1, 1], 75)
    with pytest.raises(ValueError, match="rise_10"):
        extract(v, pattern, neighbours)

    victim, _ = extract(v, bits, neighbours)
    with pytest.raises(ValueError, match="bits"):
        mer.superpose(victim, bits[:100], None, [], SPU, START, count)
    with pytest.raises(ValueError, match="samples a UI"):
        mer.superpose(victim, bits, None, [], 2 * SPU, START, count)
    with pytest.raises(ValueError, match="aggressor 1"):
        extract(v, bits, [neighbours[0], neighbours[1][:100]])


# joint extraction with fitted tails

FREE_UI = 10
NEIGHBOUR_UI = 4
TAUS = (2.0, 7.0)


def tailed_edges():
    """Victim edges free for FREE_UI, then one signed tail; neighbour edges free for NEIGHBOUR_UI, then held."""
    j = np.arange(LENGTH_UI * SPU)
    after = np.clip(j - FREE_UI * SPU, 0, None) / SPU
    tail = 0.42 - 0.03 * np.exp(-after / TAUS[0]) - 0.012 * np.exp(-after / TAUS[1])
    early = j < FREE_UI * SPU
    rise = np.where(early, 0.42 * rc_step(SPU, LENGTH_UI, 1.1) - 0.04 * j / (FREE_UI * SPU), tail)
    fall = np.where(early, -0.42 * rc_step(SPU, LENGTH_UI, 0.8) + 0.03 * j / (FREE_UI * SPU), -tail)
    bump = np.where(early, 0.03 * (j / 10.0) * np.exp(1 - j / 10.0), 0.0)
    victim = {"rise_00": rise, "rise_10": rise + bump, "fall_11": fall, "fall_01": fall - 0.5 * bump}

    short = j < NEIGHBOUR_UI * SPU
    pulse = 0.01 * np.exp(-((j - 2.0 * SPU) / SPU) ** 2)
    neighbours = [{"rise": np.where(short, pulse, 0.0004), "fall": np.where(short, -0.8 * pulse, -0.0004)},
                  {"rise": np.where(short, 0.5 * pulse, -0.0002), "fall": np.where(short, -0.6 * pulse, 0.0002)}]
    return victim, neighbours


def joint_case(sequences):
    victim, neighbours = tailed_edges()
    bits = np.concatenate([np.ones(3, dtype=np.int8), prbs(9, 157, seed=0x1A5)])
    count = START + len(bits) * SPU
    v = reference_waveform(0.70, victim, bits, SPU, START, count)
    for edges, sequence in zip(neighbours, sequences):
        v += reference_waveform(0.0, edges, sequence, SPU, START, count, order=0)
    return v, bits, victim, neighbours


def neighbour_sequences():
    return [np.concatenate([np.ones(3, dtype=np.int8), prbs(order, 157, seed=seed)])
            for order, seed in ((11, 0x0F3), (15, 0x5A1))]


def test_joint_extraction_recovers_every_edge_and_tail():
    sequences = neighbour_sequences()
    v, bits, victim, neighbours = joint_case(sequences)
    found, crosstalk = mer.extract_edges(v, bits, sequences, SPU, START, FREE_UI, NEIGHBOUR_UI, LENGTH_UI, TAUS)
    assert found.level == pytest.approx(0.70, abs=1e-9)
    for kind, edge in victim.items():
        np.testing.assert_allclose(getattr(found, kind), edge, atol=1e-8, err_msg=kind)
    for i, edges in enumerate(neighbours):
        np.testing.assert_allclose(crosstalk.rise[i], edges["rise"], atol=1e-8, err_msg=f"neighbour {i} rise")
        np.testing.assert_allclose(crosstalk.fall[i], edges["fall"], atol=1e-8, err_msg=f"neighbour {i} fall")
    assert found.residual_rms < 1e-8


def test_joint_extraction_keeps_the_neighbours_apart():
    sequences = neighbour_sequences()
    v, bits, _, neighbours = joint_case(sequences)
    _, crosstalk = mer.extract_edges(v, bits, sequences[::-1], SPU, START, FREE_UI, NEIGHBOUR_UI, LENGTH_UI, TAUS)
    np.testing.assert_allclose(crosstalk.rise[0], neighbours[1]["rise"], atol=1e-8)
    np.testing.assert_allclose(crosstalk.fall[1], neighbours[0]["fall"], atol=1e-8)
    assert np.max(np.abs(crosstalk.rise[0] - neighbours[0]["rise"])) > 2e-3


def test_joint_extraction_refuses_neighbours_that_repeat_the_victim():
    bits = np.concatenate([np.ones(3, dtype=np.int8), prbs(9, 157, seed=0x1A5)])
    alike = [np.concatenate([np.ones(3, dtype=np.int8), prbs(9, 157, seed=0x0F3)]), neighbour_sequences()[1]]
    v, _, _, _ = joint_case(alike)
    with pytest.raises(ValueError, match="excite"):
        mer.extract_edges(v, bits, alike, SPU, START, FREE_UI, NEIGHBOUR_UI, LENGTH_UI, TAUS)


def test_joint_extraction_refuses_garbled_input():
    sequences = neighbour_sequences()
    v, bits, _, _ = joint_case(sequences)
    with pytest.raises(ValueError, match="no aggressor"):
        mer.extract_edges(v, bits, [], SPU, START, FREE_UI, NEIGHBOUR_UI, LENGTH_UI, TAUS)
    with pytest.raises(ValueError, match="positive"):
        mer.extract_edges(v, bits, sequences, SPU, START, FREE_UI, NEIGHBOUR_UI, LENGTH_UI, (2.0, -1.0))
    with pytest.raises(ValueError, match="bits"):
        mer.extract_edges(v, bits, [sequences[0][:100], sequences[1]], SPU, START, FREE_UI, NEIGHBOUR_UI,
                          LENGTH_UI, TAUS)
    with pytest.raises(ValueError, match="non-finite"):
        mer.extract_edges(np.where(np.arange(len(v)) == 300, np.inf, v), bits, sequences, SPU, START, FREE_UI,
                          NEIGHBOUR_UI, LENGTH_UI, TAUS)


def test_joint_extraction_with_a_lead_keeps_the_leading_samples_zero():
    sequences = neighbour_sequences()
    victim, neighbours = tailed_edges()
    lead = 2 * SPU
    for edges in [victim] + neighbours:
        for kind in edges:
            edges[kind] = np.concatenate([np.zeros(lead), edges[kind][:-lead]])
    bits = np.concatenate([np.ones(3, dtype=np.int8), prbs(9, 157, seed=0x1A5)])
    count = START + len(bits) * SPU
    v = reference_waveform(0.70, victim, bits, SPU, START, count)
    for edges, sequence in zip(neighbours, sequences):
        v += reference_waveform(0.0, edges, sequence, SPU, START, count, order=0)

    found, crosstalk = mer.extract_edges(v, bits, sequences, SPU, START, FREE_UI + 2, NEIGHBOUR_UI + 2, LENGTH_UI,
                                         TAUS, lead_ui=2)
    for kind, edge in victim.items():
        np.testing.assert_allclose(getattr(found, kind), edge, atol=1e-8, err_msg=kind)
        assert np.all(getattr(found, kind)[:lead] == 0.0)
    np.testing.assert_allclose(crosstalk.fall[1], neighbours[1]["fall"], atol=1e-8)
    with pytest.raises(ValueError, match="lead"):
        mer.extract_edges(v, bits, sequences, SPU, START, FREE_UI, NEIGHBOUR_UI, LENGTH_UI, TAUS, lead_ui=NEIGHBOUR_UI)
