import math
import pathlib

import numpy as np
import pytest
import skrf

from dilinkscan import channel, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "circuits" / "channel.sp"
UI = 62.5e-12


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    return channel.simulate_ac(NETLIST, tmp_path_factory.mktemp("channel_ac"))


@pytest.fixture(scope="module")
def pulse_run(tmp_path_factory):
    return channel.simulate_pulse(NETLIST, tmp_path_factory.mktemp("channel_pulse"), ui=UI)


# Targets

def test_loss_at_8ghz():
    through, _, _ = channel.victim_responses([8e9])
    assert channel.to_db(through[0]) == pytest.approx(-7.0, abs=0.2)


def test_far_end_crosstalk_from_each_neighbour():
    _, agg1, agg2 = channel.victim_responses([8e9])
    assert channel.to_db(agg1[0]) == pytest.approx(-34.0, abs=1.0)
    assert channel.to_db(agg2[0]) == pytest.approx(-34.0, abs=1.0)


def test_sections_and_cutoff():
    assert sum(segment.sections for segment in channel.ROUTE) >= 40
    assert channel.section_cutoffs().min() > 50e9


# Analytic ladder, known answers

def test_dc_through_is_resistive_divider():
    through, agg1, _ = channel.victim_responses([0.0])
    resistance = channel.dc_resistance()
    assert resistance == pytest.approx(2.62, rel=1e-9)
    assert through[0].real == pytest.approx(100 / (100 + resistance), rel=1e-9)
    assert abs(agg1[0]) < 1e-12


def test_delay_matches_rlgc():
    expected = sum(s.length * math.sqrt(s.inductance * s.capacitance) for s in channel.ROUTE)
    assert channel.group_delay(8e9) == pytest.approx(expected, rel=0.03)


def test_reciprocal_and_passive():
    s = channel.sparameters([1e9, 8e9, 16e9])
    assert np.allclose(s, np.transpose(s, (0, 2, 1)), atol=1e-9)
    assert np.all(np.linalg.norm(s, axis=1) <= 1 + 1e-9)


def test_microstrip_far_end_crosstalk_is_negative():
    # Inductive coupling exceeds capacitive coupling in microstrip, so the rising edge of a
    # long pulse on dq shows at the neighbour's far end as a dip and the falling edge as a bump.
    time, crosstalk = channel.pulse_response(ui=1e-9, receiver="agg1", window=4e-9)
    assert time[crosstalk.argmin()] == pytest.approx(50e-12 + channel.group_delay(8e9), abs=50e-12)
    assert time[crosstalk.argmax()] == pytest.approx(1.05e-9 + channel.group_delay(8e9), abs=50e-12)


def test_pulse_of_pure_delay():
    delay = 200e-12
    time, voltage = channel.pulse_response(through=lambda f: np.exp(-2j * np.pi * f * delay),
                                           delay=50e-12, window=2e-9)
    assert voltage.max() == pytest.approx(0.5, abs=1e-3)
    half = time[np.argmax(voltage > 0.25)]
    assert half == pytest.approx(50e-12 + delay + 7.5e-12, abs=1e-12)


# Cascade by scikit-rf, closed forms

def test_series_impedance_between_coupled_lines():
    frequency = np.array([1e9, 8e9, 16e9])
    omega = 2 * np.pi * frequency
    self_impedance = 3.0 + 1j * omega * 2e-9
    mutual = 1j * omega * 0.6e-9
    impedance = np.array([[self_impedance, mutual], [mutual, self_impedance]]).transpose(2, 0, 1)
    s = channel.ladder_network(frequency, [impedance], [np.zeros_like(impedance)] * 2).s

    # Even and odd modes see Zs + Zm and Zs - Zm in series between 50 ohm ports.
    even, odd = self_impedance + mutual, self_impedance - mutual
    through = {"even": 100 / (even + 100), "odd": 100 / (odd + 100)}
    reflection = {"even": even / (even + 100), "odd": odd / (odd + 100)}
    assert np.allclose(s[:, 2, 0], (through["even"] + through["odd"]) / 2, rtol=1e-12)
    assert np.allclose(s[:, 3, 0], (through["even"] - through["odd"]) / 2, rtol=1e-12)
    assert np.allclose(s[:, 0, 0], (reflection["even"] + reflection["odd"]) / 2, rtol=1e-12)
    assert np.allclose(s[:, 1, 0], (reflection["even"] - reflection["odd"]) / 2, rtol=1e-12)
    assert np.allclose(s[:, 0, 2], s[:, 2, 0], rtol=1e-12)


def test_shunt_on_the_rx_side_only():
    # 20 ohm in series, then 30 ohm to ground at the rx port
    frequency = np.array([1e9, 5e9])
    resistor = np.full((2, 1, 1), 20.0)
    conductance = np.full((2, 1, 1), 1 / 30)
    s = channel.ladder_network(frequency, [resistor], [np.zeros_like(resistor), conductance]).s
    parallel = 50 * 30 / 80
    from_tx = 20 + parallel
    from_rx = 30 * 70 / 100
    assert np.allclose(s[:, 0, 0], (from_tx - 50) / (from_tx + 50), rtol=1e-12)
    assert np.allclose(s[:, 1, 1], (from_rx - 50) / (from_rx + 50), rtol=1e-12)
    assert np.allclose(s[:, 1, 0], 2 * parallel / (from_tx + 50), rtol=1e-12)


def test_lossless_ladder_matches_image_parameters():
    # 40 pi sections of 0.3 nH with 0.1 pF split over their ends, a 54.8 ohm line at low frequency
    inductance, capacitance, count = 0.3e-9, 0.1e-12, 40
    frequency = np.array([1e9, 5e9, 10e9, 20e9])
    omega = 2 * np.pi * frequency
    series = [(1j * omega * inductance)[:, None, None]] * count
    node = (1j * omega * capacitance)[:, None, None]
    s = channel.ladder_network(frequency, series, [node / 2] + [node] * (count - 1) + [node / 2]).s

    # n identical symmetric sections give A = D = cosh(n theta), B = Zi sinh(n theta) and
    # C = sinh(n theta) / Zi, with cosh(theta) = 1 - w^2 L C / 2 and Zi the image impedance.
    theta = np.arccosh((1 - omega ** 2 * inductance * capacitance / 2).astype(complex))
    image = np.sqrt(inductance / capacitance) / np.sqrt(1 - omega ** 2 * inductance * capacitance / 4)
    a = d = np.cosh(count * theta)
    b, c = image * np.sinh(count * theta), np.sinh(count * theta) / image
    denominator = a + b / 50 + c * 50 + d
    assert np.allclose(s[:, 1, 0], 2 / denominator, rtol=1e-9)
    assert np.allclose(s[:, 0, 0], (a + b / 50 - c * 50 - d) / denominator, rtol=1e-9, atol=1e-12)
    assert np.allclose(np.abs(s[:, 0, 0]) ** 2 + np.abs(s[:, 1, 0]) ** 2, 1, rtol=1e-9)


# Touchstone

def test_touchstone_reads_back(tmp_path):
    frequency = [10e6, 1e9, 8e9, 16e9]
    path = tmp_path / "channel" / "channel.s6p"
    written = channel.write_touchstone(path, frequency)
    read = skrf.Network(str(path))
    assert np.array_equal(read.f, frequency)
    assert np.array_equal(read.s, written.s)
    assert np.all(read.z0 == 50)
    assert read.port_names == ["agg1_tx", "dq_tx", "agg2_tx", "agg1_rx", "dq_rx", "agg2_rx"]
    through, fext1, _ = channel.victim_responses(frequency)
    assert np.allclose(read.s[:, 4, 1], through, rtol=1e-12)
    assert np.allclose(read.s[:, 4, 0], fext1, rtol=1e-12)


def test_touchstone_grid_reaches_40ghz():
    grid = channel.TOUCHSTONE_FREQUENCY
    assert grid[0] == pytest.approx(10e6)
    assert grid[-1] == pytest.approx(40e9)
    assert np.allclose(np.diff(grid), 10e6)


# Netlist

def test_committed_netlist_is_current():
    assert NETLIST.read_text() == channel.netlist()


def test_netlist_ports_and_names():
    text = channel.netlist()
    assert text.splitlines()[0].startswith("* Generated by dilinkscan/channel.py")
    assert (".subckt channel dq_tx agg1_tx agg2_tx wckt_tx wckc_tx "
            "dq_rx agg1_rx agg2_rx wckt_rx wckc_rx ref") in text
    nodes = {token for line in text.splitlines() if line[:1] in "RLC" for token in line.split()[1:3]}
    assert "eq" not in nodes
    assert "scale" not in text.replace("neither rscale nor cscale", "")


# ngspice against the analytic ladder

def test_ac_matches_analytic(ac_run):
    frequency, simulated = ac_run
    band = frequency <= 16e9
    assert frequency[band][-1] == pytest.approx(16e9, rel=0.05)
    bundle = channel.sparameters(frequency)
    single = channel.sparameters(frequency, lines=1)
    victim = channel.bundle_port("dq", "rx")
    expected = {name: bundle[:, victim, channel.bundle_port(line, "tx")]
                for name, line in (("through.dq", "dq"), ("agg1.dq", "agg1"), ("agg2.dq", "agg2"))}
    expected["through.wckt"] = expected["agg1.wckc"] = single[:, 1, 0]
    for name, value in expected.items():
        difference = np.abs(channel.to_db(simulated[name][band]) - channel.to_db(value[band]))
        assert difference.max() < 0.1, name


def test_ac_meets_targets(ac_run):
    frequency, simulated = ac_run
    targets = (("through.dq", -7.0, 0.2), ("agg1.dq", -34.0, 1.0), ("agg2.dq", -34.0, 1.0))
    for name, target, tolerance in targets:
        level = np.interp(8e9, frequency, channel.to_db(simulated[name]))
        assert level == pytest.approx(target, abs=tolerance), name


def test_pulse_matches_inverse_fft(pulse_run):
    time, victim, neighbour = pulse_run
    reference_time, reference = channel.pulse_response(ui=UI, window=4e-9)
    _, crosstalk = channel.pulse_response(ui=UI, receiver="agg1", window=4e-9)
    window = reference_time <= time[-1]
    victim = np.interp(reference_time[window], time, victim)
    neighbour = np.interp(reference_time[window], time, neighbour)
    reference, crosstalk = reference[window], crosstalk[window]
    assert victim.max() == pytest.approx(reference.max(), rel=0.02)
    assert abs(reference_time[victim.argmax()] - reference_time[reference.argmax()]) < 2e-12
    assert np.abs(victim - reference).max() < 0.03 * reference.max()
    assert np.abs(neighbour - crosstalk).max() < 0.05 * np.abs(crosstalk).max()


# Bad input

def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_table(tmp_path / "absent.txt", 3)


@pytest.mark.parametrize("content", [
    "",
    " time v(a) v(b)\n",
    " time v(a) v(b)\n 0 1 2\n 1e-12 1 two\n",
    " time v(a) v(b)\n 0 1 2\n 1e-12 1\n",
    " time v(a)\n 0 1\n 1e-12 1\n",
    " time v(a) v(b)\n 1e-12 1 2\n 0 1 2\n",
    " time v(a) v(b)\n 0 1 2\n 1e-12 nan 2\n",
])
def test_garbled_table_fails(tmp_path, content):
    path = tmp_path / "table.txt"
    path.write_text(content)
    with pytest.raises(ValueError):
        channel.read_table(path, 3)


@pytest.mark.parametrize("frequency", [[], np.full((2, 3), 1e9), [8e9, 1e9], [-1e9, 1e9], [1e9, np.nan]])
def test_bad_frequency_list_fails(frequency):
    with pytest.raises(ValueError):
        channel.sparameters(frequency)


def test_ladder_of_wrong_shape_fails():
    frequency = np.array([1e9, 2e9])
    impedance = np.ones((2, 2, 2))
    with pytest.raises(ValueError):
        channel.ladder_network(frequency, [impedance], [impedance])
    with pytest.raises(ValueError):
        channel.ladder_network(frequency, [impedance], [impedance, np.ones((2, 3, 3))])
    with pytest.raises(ValueError):
        channel.ladder_network(frequency, [np.ones((3, 2, 2))], [np.ones((3, 2, 2))] * 2)
    with pytest.raises(ValueError):
        channel.ladder_network(frequency, [], [impedance])


def test_touchstone_of_wrong_port_count_fails(tmp_path):
    with pytest.raises(ValueError):
        channel.write_touchstone(tmp_path / "channel.s4p", [1e9])
    assert not (tmp_path / "channel.s4p").exists()


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        channel.simulate_pulse(tmp_path / "absent.sp", tmp_path / "run", stop=0.1e-9)


def test_nokit_deck_fails(tmp_path):
    deck = "\n".join(["bad deck", ".include /opt/pdk/nokit/models.pm", "R1 a 0 50",
                      ".control", "set num_threads=1", "op", ".endc", ".end", ""])
    with pytest.raises(RuntimeError):
        spice.run(deck, tmp_path, "nokit")
