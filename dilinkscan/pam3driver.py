"""The pam3driver bench: the driver's PAM3 levels, mid share, mid-level impedance and edges at the corner's ZQ units."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

from dilinkscan import spice, ternary, training, zq
from dilinkscan.lanedeck import Codes, driver_instance

FFE_WEIGHT = 8
# mid shares in 64ths
SHARES = range(28, 41)
# long runs: the post tap sits at the symbol inverted, a_post = not b and b_post = not a
LONG_RUN_STREAMS = {
    ternary.LOW: (0, 0, 1, 1),
    ternary.MID: (1, 0, 1, 0),
    ternary.HIGH: (1, 1, 0, 0),
}
PROBE_CURRENT = 100e-6
TERMINATION_OHM = 60

UI = 62.5e-12
EDGE = 15e-12
RUN_UI = 6
# every transition between levels once, each after a long run
EDGE_SYMBOLS = (ternary.LOW, ternary.MID, ternary.HIGH, ternary.MID, ternary.LOW, ternary.HIGH, ternary.LOW)
EDGE_START = 200e-12

LEVEL_LINE = re.compile(r"^level (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


class MeasurementError(RuntimeError):
    pass


# levels

def rlm(high, mid, low):
    """Ratio of level mismatch, 2 min(high - mid, mid - low) / (high - low).

    A mid on or past high or low closes one eye, which reads 0 or below; a high not above low,
    or a level that is not a number, fails.
    """
    if not (np.isfinite([high, mid, low]).all() and high > low):
        raise MeasurementError(f"levels {high:.4f}, {mid:.4f}, {low:.4f} V: high is not above low")
    return 2 * min(high - mid, mid - low) / (high - low)


def output_impedance(low_voltage, high_voltage, current, termination):
    """The driver's own impedance from its pad's move under +-current, with the termination in parallel taken out."""
    parallel = (high_voltage - low_voltage) / (2 * current)
    if not 0 < parallel < termination:
        raise MeasurementError(f"the pad moves as {parallel:.2f} ohm against a {termination:.1f} ohm termination")
    return parallel * termination / (termination - parallel)


def level_codes(units_up, units_down, share, weight=FFE_WEIGHT):
    return (ternary.leg_code(units_down, ternary.PULL_DOWN, weight, share),
            ternary.leg_code(units_up, ternary.PULL_UP, weight, share))


def stream_nodes(symbol):
    return tuple("vdd" if level else "0" for level in LONG_RUN_STREAMS[symbol])


def level_cases(shares):
    """(name, symbol, share) of every long run that the levels decks solve: high, low and the mid at each share."""
    cases = [("high", ternary.HIGH, shares[0]), ("low", ternary.LOW, shares[0])]
    return cases + [(f"mid{share}", ternary.MID, share) for share in shares]


def levels_deck(corner, units_up, units_down, setting, case):
    """One long run at DC into 60 ohm to VDDQ.

    A DC sweep of a bench control voltage pushes -PROBE_CURRENT, 0 and +PROBE_CURRENT into the
    pad, for the output impedance. We run a deck a case, because at ff one deck of all nine
    cases had not left its first operating point after 8 CPU-min, and one case takes a few seconds.
    """
    name, symbol, share = case
    lines = zq.deck_head(f"pam3 driver level {name}", corner, ("driver",))
    zpd, zpu = level_codes(units_up, units_down, share)
    codes = Codes(zpd=zpd, zpu=zpu, slew=setting)
    lines += [
        "Vprobe probe 0 0",
        driver_instance(codes, stream_nodes(symbol), f"pad_{name}", f"driver_{name}"),
        f"Rtermination_{name} pad_{name} vddq {{{TERMINATION_OHM}*rscale}}",
        f"Gprobe_{name} 0 pad_{name} probe 0 1",
        "",
        ".control",
        "set num_threads=1",
        "option numdgt=9",
        "* Straight to gmin stepping: plain Newton on the driver runs through all its iterations first",
        "option noopiter",
        f"dc vprobe {-PROBE_CURRENT:g} {PROBE_CURRENT * 1.001:g} {PROBE_CURRENT:g}",
        f"let sunk_{name} = v(pad_{name})[0]",
        f"let nominal_{name} = v(pad_{name})[1]",
        f"let sourced_{name} = v(pad_{name})[2]",
        f'echo "level {name} $&nominal_{name} $&sunk_{name} $&sourced_{name}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_levels(text, shares):
    """{name: (nominal, sunk, sourced) pad volts} for high, low and each share's mid; a missing or garbled line fails."""
    found = {}
    for match in LEVEL_LINE.finditer(text):
        try:
            values = tuple(float(value) for value in match.groups()[1:])
        except ValueError:
            raise MeasurementError(f"level {match.group(1)}: a value is not a number") from None
        if not np.isfinite(values).all():
            raise MeasurementError(f"level {match.group(1)} is not finite")
        found[match.group(1)] = values
    wanted = ["high", "low"] + [f"mid{share}" for share in shares]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasurementError(f"the levels deck printed no {', '.join(missing)}")
    return found


def best_share(levels, shares):
    """(share, rlm) of the share whose mid gives the largest RLM; the lower share wins a tie."""
    high, low = levels["high"][0], levels["low"][0]
    scored = [(rlm(high, levels[f"mid{share}"][0], low), -share) for share in shares]
    value, share = max(scored)
    return -share, value


def share_room(share, shares):
    """Steps of share between the best share and the nearer end of the scan; 0 at an end, where a better share may lie outside."""
    if share not in shares:
        raise MeasurementError(f"share {share}/64 is not in the scan {shares[0]} to {shares[-1]}")
    return min(share - shares[0], shares[-1] - share)


# edges

def held_symbols(symbols, run_ui=RUN_UI):
    """The symbol of every UI, each of symbols held run_ui UI."""
    return np.repeat(np.asarray(symbols, dtype=np.int64), run_ui)


def stream_sources(per_ui, vdd_text="{vdd}"):
    """PWL sources behind 50 ohm for a, b, a_post and b_post, one UI a symbol from EDGE_START."""
    a, b = ternary.thermometer(per_ui)
    a_post, b_post = ternary.post_streams(a, b, a[0], b[0])
    lines = []
    for name, stream in (("a", a), ("b", b), ("a_post", a_post), ("b_post", b_post)):
        points = [f"0 {vdd_text if stream[0] else 0}"]
        for n in range(1, len(stream)):
            if stream[n] != stream[n - 1]:
                start = EDGE_START + n * UI
                points += [f"{start * 1e12:.3f}p {vdd_text if stream[n - 1] else 0}",
                           f"{(start + EDGE) * 1e12:.3f}p {vdd_text if stream[n] else 0}"]
        lines += [f"V{name} {name}_source 0 pwl({' '.join(points)})", f"R{name} {name}_source {name} 50"]
    return lines


def edge_deck(corner, units_up, units_down, setting, share, output):
    """The driver at the share into its pad, a 50 ohm line and the far-end termination, every level change once."""
    per_ui = held_symbols(EDGE_SYMBOLS)
    zpd, zpu = level_codes(units_up, units_down, share)
    lines = zq.deck_head("pam3 driver edges", corner, ("driver",))
    lines += stream_sources(per_ui)
    lines += [
        driver_instance(Codes(zpd=zpd, zpu=zpu, slew=setting), ("a", "b", "a_post", "b_post"), "pad"),
        "Xpad pad 0 pad",
        "Tline pad 0 far 0 z0=50 td=150p",
        "Xfar_pad far 0 pad",
        f"Rtermination far vddq {{{TERMINATION_OHM}*rscale}}",
    ]
    lines += spice.transient(EDGE_START + len(per_ui) * UI, ["v(pad)"], output)
    return "\n".join(lines) + "\n"


def edge_times(time, pad, symbols=EDGE_SYMBOLS, run_ui=RUN_UI):
    """20-80 % times of the main tap's step at each level change, as [(from, to, seconds)].

    The step runs from the pad at the data edge to the pad one UI later, when the post tap's
    own step has not yet reached the pad.
    """
    from dilinkscan.measure import crossings

    time, pad = np.asarray(time), np.asarray(pad)
    found = []
    for k in range(1, len(symbols)):
        launch = EDGE_START + k * run_ui * UI + EDGE / 2
        if time[-1] < launch + UI:
            raise MeasurementError("the edge run ends before its last level change")
        start, end = float(np.interp(launch, time, pad)), float(np.interp(launch + UI, time, pad))
        step = end - start
        if abs(step) < 0.05:
            raise MeasurementError(f"the pad moves {step * 1e3:.1f} mV at the change {symbols[k - 1]} to {symbols[k]}")
        direction = "rise" if step > 0 else "fall"
        window = (time >= launch) & (time <= launch + UI)
        early = crossings(time[window], pad[window], start + 0.2 * step, direction)
        late = crossings(time[window], pad[window], start + 0.8 * step, direction)
        if not len(early) or not len(late):
            raise MeasurementError(f"the step {symbols[k - 1]} to {symbols[k]} does not cross 20 and 80 % within a UI")
        found.append((symbols[k - 1], symbols[k], float(late[0] - early[0])))
    return found


def read_edges(path):
    """The edge run's columns, with rows that repeat the last time kept dropped.

    At ss the solver takes steps of less than 1e-18 s near the post tap's edge, which the file
    prints as the same time many times over, with the pad moving by less than 1 nV. A time that
    goes back still fails.
    """
    from dilinkscan.waveform import read_wrdata

    path = Path(path)
    lines = path.read_text().splitlines()
    kept, last = lines[:1], None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            time = float(fields[0])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}:{number}: no time in {line.strip()!r}") from None
        if last is not None and time < last:
            raise MeasurementError(f"{path}:{number}: time goes back")
        if last is None or time > last:
            kept.append(line)
            last = time
    cleaned = path.with_name(path.stem + "_once" + path.suffix)
    cleaned.write_text("\n".join(kept) + "\n")
    return read_wrdata(cleaned)


# the bench

NAMES = {ternary.LOW: "low", ternary.MID: "mid", ternary.HIGH: "high"}


def main():
    corner = spice.corner_environment()
    folder = Path(corner["dir"])
    shares = list(SHARES)
    try:
        tables = zq.replica_tables(corner, folder / "zq")
        calibrated = training.zq_calibrate(training.table_compare(tables))
        units_up, units_down = calibrated.zpu_units, calibrated.zpd_units
        setting = training.slew_setting(calibrated.slew_units)
        print(f"# ZQ at {corner['corner']}: pull-up {units_up} units, pull-down {units_down} units, "
              f"slew setting {setting}; FFE weight {FFE_WEIGHT}/{ternary.STEPS}")

        logs = [spice.run(levels_deck(corner, units_up, units_down, setting, case), folder / "levels", case[0])
                for case in level_cases(shares)]
        levels = parse_levels("\n".join(Path(log).read_text() for log in logs), shares)
        high, low = levels["high"][0], levels["low"][0]
        for share in shares:
            mid = levels[f"mid{share}"][0]
            print(f"# share {share}/64: mid {mid * 1e3:.1f} mV, RLM {rlm(high, mid, low):.4f}")
        share, value = best_share(levels, shares)
        room = share_room(share, shares)
        mid = levels[f"mid{share}"]
        impedance = output_impedance(mid[1], mid[2], PROBE_CURRENT, TERMINATION_OHM * corner["rscale"])
        zpd, zpu = level_codes(units_up, units_down, share)
        print(f"# levels at share {share}/64 (zpd {zpd:016b}, zpu {zpu:016b}): high {high * 1e3:.1f} mV, "
              f"mid {mid[0] * 1e3:.1f} mV, low {low * 1e3:.1f} mV at the pad into {TERMINATION_OHM} ohm to VDDQ")

        spice.run(edge_deck(corner, units_up, units_down, setting, share, "edges.txt"), folder / "edges", "edges",
                  ["edges.txt"])
        wave = read_edges(folder / "edges" / "edges.txt")
        edges = edge_times(wave["time"], wave["v(pad)"])
    except (spice.SimulationError, MeasurementError, zq.MeasurementError, training.Failed, ValueError) as error:
        print(f"pam3driver bench failed: {error}", file=sys.stderr)
        return 1

    for before, after, seconds in edges:
        print(f"# edge {NAMES[before]} to {NAMES[after]}: {seconds * 1e12:.1f} ps")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# CPU time {cpu:.0f} s, of which ngspice {sum(spice.CPU_SECONDS.values()):.0f} s")
    print(f"share = {share}")
    print(f"share_room_steps = {room}")
    print(f"rlm = {value:.4f}")
    print(f"high_mv = {high * 1e3:.2f}")
    print(f"mid_mv = {mid[0] * 1e3:.2f}")
    print(f"low_mv = {low * 1e3:.2f}")
    print(f"mid_impedance_ohm = {impedance:.2f}")
    print(f"edge_min_ps = {min(seconds for _, _, seconds in edges) * 1e12:.2f}")
    print(f"edge_max_ps = {max(seconds for _, _, seconds in edges) * 1e12:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
