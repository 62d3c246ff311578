import argparse
import dataclasses
import math
import pathlib

import numpy as np
import skrf
from scipy.optimize import nnls

from dilinkscan import spice

PORT_IMPEDANCE = 50.0
REFERENCE_FREQUENCY = 1e9

# From 0.5 to 20 GHz the three R-L branches of a section follow the skin effect within 9 %,
# and the three R-C branches follow the loss tangent within 7 %.
SKIN_POLES = (0.5e9, 4e9, 40e9)
DIELECTRIC_POLES = (0.3e9, 3e9, 30e9)
DIELECTRIC_BAND = (0.1e9, 100e9)
FIT_BAND = (0.1e9, 30e9)

BUNDLE = ("agg1", "dq", "agg2")
SINGLES = ("wckt", "wckc")
PORT_ORDER = ("dq", "agg1", "agg2", "wckt", "wckc")


@dataclasses.dataclass(frozen=True)
class Segment:
    name: str
    length: float  # m
    sections: int
    resistance: float  # ohm/m at DC
    skin_onset: float  # Hz, skin depth at half the thickness
    skin_factor: float
    inductance: float  # H/m external
    capacitance: float  # F/m at 1 GHz
    loss_tangent: float  # at 1 GHz
    coupling_l: float
    coupling_c: float
    far_coupling_l: float
    far_coupling_c: float


# Package trace, 15 um x 12 um stripline in build-up, about 45 ohm
PACKAGE = Segment(
    name="package",
    length=10e-3,
    sections=14,
    resistance=95.0,
    skin_onset=121e6,
    skin_factor=2.0,
    inductance=283e-9,
    capacitance=140e-12,
    loss_tangent=0.020,
    coupling_l=0.030,
    coupling_c=0.030,
    far_coupling_l=0.005,
    far_coupling_c=0.005,
)

# Board microstrip, 60 um x 12 um on FR4, about 48 ohm
# The skin factor lumps one-sided current, the return plane and copper roughness.
MICROSTRIP = Segment(
    name="microstrip",
    length=30e-3,
    sections=36,
    resistance=24.0,
    skin_onset=121e6,
    skin_factor=5.97,
    inductance=288e-9,
    capacitance=125e-12,
    loss_tangent=0.025,
    coupling_l=0.0468,
    coupling_c=0.030,
    far_coupling_l=0.012,
    far_coupling_c=0.003,
)

ROUTE = (PACKAGE, MICROSTRIP, PACKAGE)


@dataclasses.dataclass
class Section:
    resistance: np.ndarray
    inductance: np.ndarray
    skin_resistance: np.ndarray
    skin_inductance: np.ndarray
    ground_capacitance: np.ndarray
    dielectric_capacitance: np.ndarray
    mutual_capacitance: np.ndarray


def _weighted_nnls(basis, target):
    weight = 1.0 / np.abs(target)
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    solution, _ = nnls(matrix, vector)
    return solution


def _fit_frequencies():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 200)


def skin_impedance(segment, frequency):
    """Internal impedance per metre above DC, a slab conductor scaled by the skin factor."""
    x = (1 + 1j) * np.sqrt(np.asarray(frequency) / segment.skin_onset)
    return segment.skin_factor * segment.resistance * (x / np.tanh(x) - 1)


def skin_branches(segment):
    """Resistance and inductance per metre of each parallel R-L branch."""
    frequency = _fit_frequencies()
    poles = 2 * np.pi * np.asarray(SKIN_POLES)
    s = 2j * np.pi * frequency[:, None]
    basis = (s / poles) / (1 + s / poles)
    resistance = _weighted_nnls(basis, skin_impedance(segment, frequency))
    return resistance, resistance / poles


def permittivity(segment, frequency):
    """Relative permittivity over its 1 GHz value, wideband Debye with a flat loss tangent."""
    low, high = DIELECTRIC_BAND

    def shape(f):
        return np.log((high + 1j * f) / (low + 1j * f)) / math.log(high / low)

    reference = shape(REFERENCE_FREQUENCY)
    spread = segment.loss_tangent / (-reference.imag - segment.loss_tangent * reference.real)
    value = 1 + spread * shape(np.asarray(frequency))
    return value / (1 + spread * reference).real


def dielectric_branches(segment):
    """Fractions of the 1 GHz capacitance held by the instant part and by each R-C branch."""
    frequency = _fit_frequencies()
    relative = permittivity(segment, frequency)
    poles = 2 * np.pi * np.asarray(DIELECTRIC_POLES)
    s = 2j * np.pi * frequency[:, None]
    basis = np.hstack([np.ones_like(s), 1 / (1 + s / poles)])
    fractions = _weighted_nnls(basis, relative)
    return fractions[0], fractions[1:]


def coupling_matrix(lines, near, far):
    matrix = np.zeros((lines, lines))
    for i in range(lines - 1):
        matrix[i, i + 1] = matrix[i + 1, i] = near
    for i in range(lines - 2):
        matrix[i, i + 2] = matrix[i + 2, i] = far
    return matrix


def sections(route=ROUTE, lines=3):
    """Element values of every ladder section, in order from the tx end."""
    result = []
    for segment in route:
        step = segment.length / segment.sections
        skin_r, skin_l = skin_branches(segment)
        instant, debye = dielectric_branches(segment)
        inductive = coupling_matrix(lines, segment.coupling_l, segment.far_coupling_l)
        capacitive = coupling_matrix(lines, segment.coupling_c, segment.far_coupling_c)
        ground = segment.capacitance * step * (1 - capacitive.sum(axis=1))
        ones = np.ones(lines)
        section = Section(
            resistance=segment.resistance * step * ones,
            inductance=segment.inductance * step * (np.eye(lines) + inductive),
            skin_resistance=np.outer(ones, skin_r * step),
            skin_inductance=np.outer(ones, skin_l * step),
            ground_capacitance=ground * instant,
            dielectric_capacitance=np.outer(ground, debye),
            mutual_capacitance=segment.capacitance * step * capacitive,
        )
        result.extend([section] * segment.sections)
    return result


def node_shunts(ladder):
    """Shunt values at each node, half of each neighbouring section."""
    fields = ("ground_capacitance", "dielectric_capacitance", "mutual_capacitance")
    nodes = []
    for j in range(len(ladder) + 1):
        adjacent = ladder[max(j - 1, 0):j + 1]
        nodes.append({name: sum(getattr(s, name) for s in adjacent) / 2 for name in fields})
    return nodes


def _series_impedance(section, omega):
    s = 1j * omega[:, None, None]
    poles = section.skin_resistance / section.skin_inductance
    skin = (section.skin_resistance * (s / poles) / (1 + s / poles)).sum(axis=-1)
    lines = len(section.resistance)
    diagonal = (section.resistance[None] + skin)[:, :, None] * np.eye(lines)[None]
    return diagonal + s * section.inductance[None]


def _shunt_admittance(shunt, omega):
    s = 1j * omega[:, None]
    poles = 2 * np.pi * np.asarray(DIELECTRIC_POLES)
    debye = (shunt["dielectric_capacitance"][None] / (1 + s[..., None] / poles)).sum(axis=-1)
    ground = shunt["ground_capacitance"][None] + debye
    mutual = shunt["mutual_capacitance"]
    lines = mutual.shape[0]
    maxwell = ground[:, :, None] * np.eye(lines)[None] + (np.diag(mutual.sum(axis=1)) - mutual)[None]
    return s[..., None] * maxwell


def frequency_grid(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim == 0:
        frequency = frequency[None]
    if frequency.ndim != 1 or frequency.size == 0:
        raise ValueError(f"frequency must be a non-empty list, got shape {frequency.shape}")
    if not np.all(np.isfinite(frequency)) or frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be finite, non-negative and increasing")
    return frequency


def ladder_network(frequency, series, shunts, z0=PORT_IMPEDANCE):
    """Cascade of coupled series impedances with a shunt admittance at every node, both ends included.

    series holds one (frequencies, lines, lines) impedance matrix a section and shunts one
    admittance matrix a node. Ports are the tx lines then the rx lines.
    """
    frequency = frequency_grid(frequency)
    series = [np.asarray(z, dtype=complex) for z in series]
    shunts = [np.asarray(y, dtype=complex) for y in shunts]
    if not series or len(shunts) != len(series) + 1:
        raise ValueError(f"{len(series)} sections need {len(series) + 1} nodes, got {len(shunts)}")
    shape = series[0].shape
    if len(shape) != 3 or shape[0] != len(frequency) or shape[1] != shape[2]:
        raise ValueError(f"impedance shape {shape} does not fit {len(frequency)} frequencies")
    if any(matrix.shape != shape for matrix in series + shunts):
        raise ValueError(f"every impedance and admittance must have shape {shape}")

    # A lone shunt step has no Y matrix, so each section carries its own node on the rx side
    # and the first section also the tx end node. The series resistance keeps Z invertible at DC.
    grid = skrf.Frequency.from_f(frequency, unit="Hz")
    zero = np.zeros(shape, dtype=complex)
    steps = []
    for index, impedance in enumerate(series):
        through = np.linalg.inv(impedance)
        near = shunts[0] if index == 0 else zero
        admittance = np.block([[through + near, -through], [-through, through + shunts[index + 1]]])
        steps.append(skrf.Network(frequency=grid, s=skrf.network.y2s(admittance, z0), z0=z0))
    return skrf.network.cascade_list(steps)


def network(frequency, route=ROUTE, lines=3):
    frequency = frequency_grid(frequency)
    omega = 2 * np.pi * frequency
    ladder = sections(route, lines)
    series = [_series_impedance(section, omega) for section in ladder]
    shunts = [_shunt_admittance(node, omega) for node in node_shunts(ladder)]
    return ladder_network(frequency, series, shunts)


def sparameters(frequency, route=ROUTE, lines=3):
    """S-parameters of the ladder, ports ordered tx lines then rx lines, 50 ohm reference."""
    return network(frequency, route, lines).s


def bundle_port(line, end):
    return BUNDLE.index(line) + (len(BUNDLE) if end == "rx" else 0)


def victim_responses(frequency, route=ROUTE):
    """Victim through, and far-end crosstalk from agg1 and agg2, as complex ratios."""
    s = sparameters(frequency, route, 3)
    far = bundle_port("dq", "rx")
    return tuple(s[:, far, bundle_port(line, "tx")] for line in ("dq", "agg1", "agg2"))


def to_db(value):
    return 20 * np.log10(np.abs(value))


def pulse_source(time, amplitude, delay, edge, width):
    """Trapezoid as ngspice PULSE draws it, width measured at half height."""
    top = width - edge
    ramp_up = np.clip((time - delay) / edge, 0, 1)
    ramp_down = np.clip((time - delay - edge - top) / edge, 0, 1)
    return amplitude * (ramp_up - ramp_down)


def pulse_response(ui=62.5e-12, edge=15e-12, amplitude=1.0, delay=50e-12,
                   step=0.5e-12, window=8e-9, receiver="dq", driver="dq", through=None):
    """Voltage at a 50 ohm far end for a source pulse behind 50 ohm, by inverse FFT of S21.

    through, a function of frequency, replaces the ladder's S21 from driver to receiver.
    """
    samples = int(round(window / step))
    time = np.arange(samples) * step
    frequency = np.fft.rfftfreq(samples, step)
    if through is None:
        response = sparameters(frequency)[:, bundle_port(receiver, "rx"), bundle_port(driver, "tx")]
    else:
        response = through(frequency)
    source = np.fft.rfft(pulse_source(time, amplitude, delay, edge, ui))
    return time, np.fft.irfft(source * response / 2, samples)


def dc_resistance(route=ROUTE):
    return sum(segment.resistance * segment.length for segment in route)


def section_cutoffs(route=ROUTE, lines=3):
    """Lowest LC cutoff of any mode in each section, from low-frequency L and C."""
    cutoffs = []
    for section in sections(route, lines):
        inductance = section.inductance + np.diag(section.skin_inductance.sum(axis=1))
        ground = section.ground_capacitance + section.dielectric_capacitance.sum(axis=1)
        mutual = section.mutual_capacitance
        maxwell = np.diag(ground + mutual.sum(axis=1)) - mutual
        largest = np.max(np.linalg.eigvals(inductance @ maxwell).real)
        cutoffs.append(1 / (math.pi * math.sqrt(largest)))
    return np.array(cutoffs)


def group_delay(frequency, route=ROUTE):
    span = np.array([frequency * 0.99, frequency * 1.01])
    phase = np.unwrap(np.angle(victim_responses(span, route)[0]))
    return -(phase[1] - phase[0]) / (2 * np.pi * (span[1] - span[0]))


# Touchstone

# Uniform 10 MHz steps to 40 GHz, five times the Nyquist frequency of 16 Gb/s
TOUCHSTONE_FREQUENCY = np.linspace(10e6, 40e9, 4000)


def write_touchstone(path, frequency=TOUCHSTONE_FREQUENCY):
    """The bundle's six ports as a Touchstone file, tx lines then rx lines, 50 ohm reference."""
    path = pathlib.Path(path)
    suffix = f".s{2 * len(BUNDLE)}p"
    if path.suffix.lower() != suffix:
        raise ValueError(f"{path}: the bundle's Touchstone file must end in {suffix}")
    channel = network(frequency)
    channel.port_names = [f"{line}_{end}" for end in ("tx", "rx") for line in BUNDLE]
    channel.comments = " Channel ladder of dilinkscan/channel.py between 50 ohm ports, pads excluded"
    path.parent.mkdir(parents=True, exist_ok=True)
    channel.write_touchstone(str(path), skrf_comment=False)
    return channel


# Netlist

def _number(value):
    return f"{value:.6g}"


def _node(line, j, count):
    if j == 0:
        return f"{line}_tx"
    if j == count:
        return f"{line}_rx"
    return f"{line}_n{j}"


def _shunt_lines(names, j, node, count):
    taus = 1 / (2 * np.pi * np.asarray(DIELECTRIC_POLES))
    text = []
    for i, line in enumerate(names):
        here = _node(line, j, count)
        text.append(f"C_{line}_n{j} {here} ref {_number(node['ground_capacitance'][i])}")
        for k, (capacitance, tau) in enumerate(zip(node["dielectric_capacitance"][i], taus), 1):
            middle = f"{line}_n{j}_diel{k}"
            text.append(f"R_{line}_n{j}_diel{k} {here} {middle} {_number(tau / capacitance)}")
            text.append(f"C_{line}_n{j}_diel{k} {middle} ref {_number(capacitance)}")
    for a, b in zip(*np.nonzero(np.triu(node["mutual_capacitance"]))):
        value = _number(node["mutual_capacitance"][a, b])
        ends = f"{_node(names[a], j, count)} {_node(names[b], j, count)}"
        text.append(f"C_{names[a]}_{names[b]}_n{j} {ends} {value}")
    return text


def _series_lines(names, step, section, count):
    text = []
    for i, line in enumerate(names):
        skins = section.skin_resistance.shape[1]
        chain = [_node(line, step - 1, count), f"{line}_{step}_dc", f"{line}_{step}_ext"]
        chain += [f"{line}_{step}_skin{k}" for k in range(1, skins)] + [_node(line, step, count)]
        text.append(f"R_{line}_{step} {chain[0]} {chain[1]} {_number(section.resistance[i])}")
        text.append(f"L_{line}_{step} {chain[1]} {chain[2]} {_number(section.inductance[i, i])}")
        for k in range(skins):
            pair = f"{chain[2 + k]} {chain[3 + k]}"
            name = f"{line}_{step}_skin{k + 1}"
            text.append(f"R_{name} {pair} {_number(section.skin_resistance[i, k])}")
            text.append(f"L_{name} {pair} {_number(section.skin_inductance[i, k])}")
    inductance = section.inductance
    for a, b in zip(*np.nonzero(np.triu(inductance, 1))):
        factor = _number(inductance[a, b] / math.sqrt(inductance[a, a] * inductance[b, b]))
        text.append(f"K_{names[a]}_{names[b]}_{step} L_{names[a]}_{step} L_{names[b]}_{step} {factor}")
    return text


def _ladder_lines(names):
    ladder = sections(ROUTE, len(names))
    shunts = node_shunts(ladder)
    count = len(ladder)
    labels = {}
    first = 0
    for segment in ROUTE:
        size = segment.length / segment.sections * 1e3
        labels[first] = f"* {segment.name}, {segment.sections} sections of {size:.3g} mm"
        first += segment.sections
    text = _shunt_lines(names, 0, shunts[0], count)
    for step, (section, node) in enumerate(zip(ladder, shunts[1:]), 1):
        if step - 1 in labels:
            text.append(labels[step - 1])
        text += _series_lines(names, step, section, count)
        text += _shunt_lines(names, step, node, count)
    return text


def netlist():
    ports = [f"{line}_tx" for line in PORT_ORDER] + [f"{line}_rx" for line in PORT_ORDER]
    text = [
        "* Generated by dilinkscan/channel.py from its RLGC values; do not edit by hand",
        "* The channel is a bench part, so its resistors and capacitors are fixed board values",
        "* and carry neither rscale nor cscale.",
        f".subckt channel {' '.join(ports)} ref",
        "",
        "* agg1, dq and agg2 bundle",
    ]
    text += _ladder_lines(BUNDLE)
    for line in SINGLES:
        text += ["", f"* {line} line"]
        text += _ladder_lines((line,))
    text += [".ends channel", ""]
    return "\n".join(text)


# ngspice decks

def _terminations(prefix, driven):
    text = []
    for line in PORT_ORDER:
        for end in ("tx", "rx"):
            node = f"{prefix}_{line}_{end}"
            if end == "tx" and line in driven:
                text.append(f"V_{node} {node}_source 0 {driven[line]}")
                text.append(f"R_{node} {node}_source {node} {PORT_IMPEDANCE:g}")
            else:
                text.append(f"R_{node} {node} 0 {PORT_IMPEDANCE:g}")
    ports = [f"{prefix}_{line}_{end}" for end in ("tx", "rx") for line in PORT_ORDER]
    text.append(f"X_{prefix} {' '.join(ports)} 0 channel")
    return text


AC_COPIES = {"through": {"dq": "dc 0 ac 2", "wckt": "dc 0 ac 2"},
             "agg1": {"agg1": "dc 0 ac 2", "wckc": "dc 0 ac 2"},
             "agg2": {"agg2": "dc 0 ac 2"}}
AC_PROBES = (("through", "dq"), ("agg1", "dq"), ("agg2", "dq"), ("through", "wckt"), ("agg1", "wckc"))


def ac_deck(netlist_path, start=10e6, stop=20e9, points_per_decade=40):
    """Sources are 2 V behind 50 ohm, so each far-end voltage is S21 itself."""
    text = ["channel ac between 50 ohm ports", f".include {netlist_path}"]
    for prefix, driven in AC_COPIES.items():
        text += _terminations(prefix, driven)
    probes = " ".join(f"v({prefix}_{line}_rx)" for prefix, line in AC_PROBES)
    text += [".control", "set num_threads=1", f"ac dec {points_per_decade} {start:g} {stop:g}",
             "set wr_singlescale", "set wr_vecnames", f"wrdata ac.txt {probes}", ".endc", ".end", ""]
    return "\n".join(text)


def pulse_deck(netlist_path, ui=62.5e-12, edge=15e-12, amplitude=1.0, delay=50e-12,
               step=0.5e-12, stop=3e-9):
    pulse = f"pulse(0 {amplitude:g} {delay:g} {edge:g} {edge:g} {ui - edge:g} 1)"
    text = ["channel pulse between 50 ohm ports", f".include {netlist_path}"]
    text += _terminations("pulse", {"dq": pulse})
    text += [".control", "set num_threads=1", f"tran {step:g} {stop:g} 0 {step:g}",
             "set wr_singlescale", "set wr_vecnames",
             "wrdata pulse.txt v(pulse_dq_rx) v(pulse_agg1_rx)", ".endc", ".end", ""]
    return "\n".join(text)


def read_table(path, columns):
    """Numeric columns of a wrdata file with one scale column and a header row."""
    rows = pathlib.Path(path).read_text().splitlines()
    if len(rows) < 3:
        raise ValueError(f"{path}: no data rows")
    header = rows[0].split()
    if len(header) != columns:
        raise ValueError(f"{path}: expected {columns} columns, header has {len(header)}")
    data = []
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} fields")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(data)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: scale column not finite and increasing")
    return data


def simulate_ac(netlist_path, folder, **sweep):
    """Frequency and the complex far-end responses named by AC_PROBES."""
    spice.run(ac_deck(pathlib.Path(netlist_path).resolve(), **sweep), folder, "ac", ["ac.txt"])
    data = read_table(pathlib.Path(folder) / "ac.txt", 1 + 2 * len(AC_PROBES))
    responses = data[:, 1::2] + 1j * data[:, 2::2]
    names = [f"{prefix}.{line}" for prefix, line in AC_PROBES]
    return data[:, 0], dict(zip(names, responses.T))


def simulate_pulse(netlist_path, folder, stop=3e-9, **pulse):
    """Time, victim far end and agg1 far end for a pulse on dq."""
    spice.run(pulse_deck(pathlib.Path(netlist_path).resolve(), stop=stop, **pulse), folder, "pulse", ["pulse.txt"])
    data = read_table(pathlib.Path(folder) / "pulse.txt", 3)
    if data[-1, 0] < stop * (1 - 1e-6):
        raise ValueError(f"transient stopped at {data[-1, 0]:g} s of {stop:g} s")
    return data[:, 0], data[:, 1], data[:, 2]


# Figures and plot

def summary():
    through, fext1, fext2 = victim_responses(np.array([8e9, 16e9]))
    return {
        "s21_8ghz_db": to_db(through[0]),
        "s21_16ghz_db": to_db(through[1]),
        "fext_agg1_8ghz_db": to_db(fext1[0]),
        "fext_agg2_8ghz_db": to_db(fext2[0]),
        "delay_1ghz_ps": group_delay(1e9) * 1e12,
        "delay_8ghz_ps": group_delay(8e9) * 1e12,
        "dc_resistance_ohm": dc_resistance(),
        "sections": sum(segment.sections for segment in ROUTE),
        "lowest_section_cutoff_ghz": section_cutoffs().min() / 1e9,
    }


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 20e9, 400)
    through, fext1, fext2 = victim_responses(frequency)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency / 1e9, to_db(through), label="|S21| dq")
    axes.plot(frequency / 1e9, to_db(fext1), label="FEXT agg1 to dq")
    axes.plot(frequency / 1e9, to_db(fext2), "--", label="FEXT agg2 to dq")
    axes.axvline(8, color="grey", linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_ylim(-70, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 50 ohm ports, pads excluded")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title("Channel ladder, analytic", fontsize=10)
    figure.text(0.99, 0.01, "python3 -m dilinkscan.channel --plot doc/channel_loss.png",
                ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel ladder netlist.")
    parser.add_argument("--out", type=pathlib.Path, help="netlist to write")
    parser.add_argument("--plot", type=pathlib.Path, help="loss and crosstalk plot to write")
    parser.add_argument("--touchstone", type=pathlib.Path, help="six-port Touchstone file to write")
    arguments = parser.parse_args(argv)
    if arguments.out:
        arguments.out.write_text(netlist())
    if arguments.plot:
        plot(arguments.plot)
    if arguments.touchstone:
        write_touchstone(arguments.touchstone)
    for name, value in summary().items():
        print(f"channel {name}: {value:.4g}")


if __name__ == "__main__":
    main()
