"""PAM3 edges of the DQ bit at the slicer input, each a change of the (previous, current) symbol pair."""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from dilinkscan import mer, ternary
from dilinkscan.statistics import to_quanta
from dilinkscan.ternary import HIGH, LOW, MID, SHARE_STEPS, STEPS

SYMBOLS = (LOW, MID, HIGH)
# edge (x, y, z) moves the driver from pair (x, y) to pair (y, z) at the launch of z
EDGES = tuple((x, y, z) for x in SYMBOLS for y in SYMBOLS for z in SYMBOLS if not x == y == z)
PAIRS = tuple((y, z) for y in SYMBOLS for z in SYMBOLS)
NEIGHBOURS = 2

# the synthetic plant's FFE weight in 32nds and mid share in 64ths
SYNTHETIC_WEIGHT = 8
SYNTHETIC_SHARE = 34
SYNTHETIC_DIGITS = 6


def edge_name(key):
    return "".join(str(symbol) for symbol in key)


def edge_key(name):
    if not isinstance(name, str) or len(name) != 3 or any(c not in "012" for c in name):
        raise ValueError(f"{name!r} does not name a PAM3 edge")
    return tuple(int(c) for c in name)


@dataclass
class Pam3Edges:
    """The 24 pair-change edges of the victim and each neighbour's response to a half-swing step.

    level is the slicer input with the victim settled at the constant pair `start` and the
    neighbours at their symbols neighbour_start. A neighbour's step of k half swings (VDDQ/2 at
    its 40 ohm source) adds k times its rise or fall. weight (in 32nds) and share (in 64ths) are the
    FFE weight and the mid share at which the edges were taken.
    """

    edges: dict
    level: float
    start: tuple
    neighbour_rise: list
    neighbour_fall: list
    neighbour_start: tuple
    residual_rms: float
    spu: int
    weight: int
    share: int
    source: str = ""

    def __post_init__(self):
        self.validate()

    @property
    def length(self):
        return len(self.edges[EDGES[0]])

    def validate(self):
        if isinstance(self.spu, (bool, np.bool_)) or not isinstance(self.spu, (int, np.integer)) or self.spu < 1:
            raise ValueError(f"PAM3 edges at {self.spu!r} samples a UI")
        self.spu = int(self.spu)
        if not isinstance(self.edges, dict) or set(self.edges) != set(EDGES):
            found = sorted(edge_name(key) for key in self.edges) if isinstance(self.edges, dict) else self.edges
            raise ValueError(f"PAM3 edges {found} are not the {len(EDGES)} pair changes")
        self.edges = dict(self.edges)
        length = None
        for key in EDGES:
            edge = np.asarray(self.edges[key], dtype=float)
            length = len(edge) if length is None and edge.ndim == 1 else length
            if edge.ndim != 1 or len(edge) != length or not np.all(np.isfinite(edge)):
                raise ValueError(f"PAM3 edge {edge_name(key)} is not {length} finite samples")
            self.edges[key] = edge
        if length == 0 or length % self.spu:
            raise ValueError(f"PAM3 edges of {length} samples are not whole UIs at {self.spu} a UI")

        start = tuple(self.start)
        if len(start) != 2 or start[0] != start[1] or start[0] not in SYMBOLS:
            raise ValueError(f"start pair {self.start} is not a settled pair of one symbol")
        self.start = (int(start[0]), int(start[1]))
        neighbour_start = tuple(self.neighbour_start)
        if len(neighbour_start) != NEIGHBOURS or any(symbol not in SYMBOLS for symbol in neighbour_start):
            raise ValueError(f"neighbour start {self.neighbour_start} is not {NEIGHBOURS} symbols")
        self.neighbour_start = tuple(int(symbol) for symbol in neighbour_start)
        if len(self.neighbour_rise) != NEIGHBOURS or len(self.neighbour_fall) != NEIGHBOURS:
            raise ValueError(f"need the half-swing rise and fall of {NEIGHBOURS} neighbours")
        for name in ("neighbour_rise", "neighbour_fall"):
            responses = [np.asarray(edge, dtype=float) for edge in getattr(self, name)]
            for edge in responses:
                if edge.shape != (length,) or not np.all(np.isfinite(edge)):
                    raise ValueError(f"a {name.replace('_', ' ')} of shape {edge.shape} is not {length} finite samples")
            setattr(self, name, responses)

        for name in ("level", "residual_rms"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
                raise ValueError(f"PAM3 {name} {value!r} is not a finite number")
            setattr(self, name, float(value))
        if self.residual_rms < 0:
            raise ValueError(f"PAM3 fit residual {self.residual_rms} is negative")
        for name, top in (("weight", STEPS - 1), ("share", SHARE_STEPS)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ValueError(f"PAM3 {name} {value!r} is not a whole number from 0 to {top}")
            setattr(self, name, int(value))

    def settled_level(self, symbol):
        """Slicer input after a long run of `symbol`, with the neighbours at their start symbols."""
        if symbol not in SYMBOLS:
            raise ValueError(f"{symbol!r} is not a PAM3 symbol")
        first = self.start[0]
        if symbol == first:
            return self.level
        return self.level + float(self.edges[(first, first, symbol)][-1] + self.edges[(first, symbol, symbol)][-1])

    def neighbour_final(self, i):
        return 0.5 * float(self.neighbour_rise[i][-1] - self.neighbour_fall[i][-1])

    def resampled(self, spu):
        if spu < 1 or self.spu % spu:
            raise ValueError(f"{spu} samples a UI does not divide {self.spu}")
        step = self.spu // spu
        return replace(self, spu=spu, edges={key: edge[::step] for key, edge in self.edges.items()},
                       neighbour_rise=[edge[::step] for edge in self.neighbour_rise],
                       neighbour_fall=[edge[::step] for edge in self.neighbour_fall])

    def to_dict(self):
        return {
            "weight": self.weight, "share": self.share, "start": list(self.start), "level": self.level,
            "residual_rms": self.residual_rms, "neighbour_start": list(self.neighbour_start), "source": self.source,
            "edges": {edge_name(key): _list(self.edges[key]) for key in EDGES},
            "neighbour_rise": [_list(edge) for edge in self.neighbour_rise],
            "neighbour_fall": [_list(edge) for edge in self.neighbour_fall],
        }

    @classmethod
    def from_dict(cls, data, spu):
        if not isinstance(data, dict):
            raise ValueError("PAM3 section is not a record")
        try:
            if not isinstance(data["edges"], dict):
                raise ValueError("PAM3 edges are not a record keyed by pair change")
            return cls(edges={edge_key(name): np.array(edge, dtype=float) for name, edge in data["edges"].items()},
                       level=data["level"], start=tuple(data["start"]),
                       neighbour_rise=[np.array(edge, dtype=float) for edge in data["neighbour_rise"]],
                       neighbour_fall=[np.array(edge, dtype=float) for edge in data["neighbour_fall"]],
                       neighbour_start=tuple(data["neighbour_start"]), residual_rms=data["residual_rms"], spu=spu,
                       weight=data["weight"], share=data["share"], source=str(data.get("source", "")))
        except (KeyError, TypeError) as error:
            raise ValueError(f"PAM3 section incomplete or garbled: {error!r}") from None


def _list(values):
    return [float(value) for value in np.asarray(values, dtype=float)]


# input checks

def _symbols(symbols, name):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size < 2:
        raise ValueError(f"{name} is not a sequence of at least two symbols")
    if not np.all((symbols == LOW) | (symbols == MID) | (symbols == HIGH)):
        raise ValueError(f"{name} holds values other than {LOW}, {MID} and {HIGH}")
    return symbols.astype(np.int8)


def _before(before, symbols, name):
    if before is None:
        return int(symbols[0])
    if before not in SYMBOLS:
        raise ValueError(f"{name} settles at {before!r}, not a PAM3 symbol")
    return int(before)


def _section(record):
    edges = getattr(record, "pam3", record)
    if edges is None:
        raise ValueError("the characterisation holds no PAM3 section")
    if not isinstance(edges, Pam3Edges):
        raise ValueError(f"{type(edges).__name__} is not a PAM3 record")
    return edges


# transitions

def victim_transitions(symbols, before=None):
    """Launch symbol numbers of every edge in EDGES order, the line settled at `before` ahead of symbol 0."""
    symbols = np.asarray(symbols, dtype=np.int64)
    before = int(symbols[0]) if before is None else int(before)
    history = np.concatenate([[before, before], symbols])
    code = 9 * history[:-2] + 3 * history[1:-1] + history[2:]
    return {key: np.flatnonzero(code == 9 * key[0] + 3 * key[1] + key[2]) for key in EDGES}


def victim_codes(symbols, before=None):
    """Index into EDGES of the edge each symbol launches, -1 for none."""
    codes = np.full(len(symbols), -1, dtype=np.int64)
    for c, launches in enumerate(victim_transitions(symbols, before).values()):
        codes[launches] = c
    return codes


# a neighbour's step of -2 to 2 half swings, by row of neighbour_rows
NEIGHBOUR_STEPS = (-2, -1, 1, 2)


def neighbour_rows(rise, fall):
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    return [2 * fall, fall, rise, 2 * rise]


def neighbour_codes(symbols, before=None):
    symbols = np.asarray(symbols, dtype=np.int64)
    before = int(symbols[0]) if before is None else int(before)
    step = np.diff(symbols, prepend=before)
    codes = np.full(len(symbols), -1, dtype=np.int64)
    for c, size in enumerate(NEIGHBOUR_STEPS):
        codes[step == size] = c
    return codes


def neighbour_transitions(symbols, before=None):
    """Launches of half-swing rises and falls, a launch listed once for each half swing of its step."""
    symbols = np.asarray(symbols, dtype=np.int64)
    before = int(symbols[0]) if before is None else int(before)
    step = np.diff(symbols, prepend=before)
    up, down = np.flatnonzero(step > 0), np.flatnonzero(step < 0)
    return {"rise": np.repeat(up, step[up]), "fall": np.repeat(down, -step[down])}


# extraction

def extract_pam3_edges(v, symbols, neighbour_symbols, spu, start, victim_ui, neighbour_ui, length_ui, tail_taus=(),
                       lead_ui=0, weight=0, share=ternary.NRZ_SHARE, neighbour_edges=None):
    """The 24 victim edges and each neighbour's half-swing rise and fall, solved together from one waveform.

    Every line is settled at its first symbol ahead of the sequence. Victim edges are zero for
    lead_ui, free up to victim_ui, and then follow the settled levels of the pairs they leave and
    enter, with exponential tails of time constants tail_taus (UI). Neighbour edges are free up to
    neighbour_ui and then held. With neighbour_edges = (rises, falls) the neighbours' half-swing
    responses are taken as given rather than fitted.
    """
    v = mer._waveform(v)
    symbols = _symbols(symbols, "victim symbols")
    spu = mer._count(spu, "spu", 1)
    start = mer._count(start, "start", 0)
    victim_ui = mer._count(victim_ui, "victim_ui", 2)
    neighbour_ui = mer._count(neighbour_ui, "neighbour_ui", 1)
    length_ui = mer._count(length_ui, "length_ui", max(victim_ui, neighbour_ui) + 1)
    lead_ui = mer._count(lead_ui, "lead_ui", 0)
    if lead_ui >= min(victim_ui, neighbour_ui):
        raise ValueError(f"lead of {lead_ui} UI leaves no free samples")
    tail_taus = tuple(float(tau) for tau in tail_taus)
    if any(not tau > 0 for tau in tail_taus):
        raise ValueError(f"tail time constants {tail_taus} must be positive")
    mer._covers(symbols, "victim symbols", spu, start, len(v))
    if len(neighbour_symbols) != NEIGHBOURS:
        raise ValueError(f"{len(neighbour_symbols)} neighbour sequences, not {NEIGHBOURS}")
    neighbour_symbols = [_symbols(line, f"neighbour {i} symbols") for i, line in enumerate(neighbour_symbols)]
    for i, line in enumerate(neighbour_symbols):
        mer._covers(line, f"neighbour {i} symbols", spu, start, len(v))
    length = length_ui * spu

    # One tail group a pair other than the start pair, whose level is the fitted one. Only a
    # constant pair can settle, so the others carry tails but no held level of their own.
    first = int(symbols[0])
    pairs = [pair for pair in PAIRS if pair != (first, first)]
    group = {pair: g for g, pair in enumerate(pairs)}
    group_taus = [tail_taus] * len(pairs)
    held = [pair[0] == pair[1] for pair in pairs]

    transitions = victim_transitions(symbols)
    names = [f"edge {edge_name(key)}" for key in EDGES]
    launches = list(transitions.values())
    free = [victim_ui * spu] * len(EDGES)
    tails = []
    for x, y, z in EDGES:
        terms = []
        if (y, z) in group:
            terms.append((group[(y, z)], 1.0))
        if (x, y) in group:
            terms.append((group[(x, y)], -1.0))
        tails.append(tuple(terms))

    # Adding g(t) to every edge into a changing pair and taking g(t + UI) off every edge out of it
    # leaves every waveform alone, since such a pair lasts exactly one UI.
    gauge = [((lead_ui + 1) * spu, victim_ui * spu)] * sum(1 for y, z in PAIRS if y != z)

    fixed = np.zeros(len(v))
    given = None
    if neighbour_edges is None:
        for i, line in enumerate(neighbour_symbols):
            group_taus.append(())
            held.append(True)
            for (kind, n), sign in zip(neighbour_transitions(line).items(), (1.0, -1.0)):
                names.append(f"neighbour {i} {kind}")
                launches.append(n)
                free.append(neighbour_ui * spu)
                tails.append(((len(group_taus) - 1, sign),))
    else:
        rises, falls = neighbour_edges
        if len(rises) != NEIGHBOURS or len(falls) != NEIGHBOURS:
            raise ValueError(f"given neighbour edges are not the rise and fall of {NEIGHBOURS} neighbours")
        given = [_held(edge, length) for edge in rises], [_held(edge, length) for edge in falls]
        for line, rise, fall in zip(neighbour_symbols, *given):
            fixed += mer.EdgeTable(neighbour_rows(rise, fall), spu).waveform(neighbour_codes(line), start, len(v))

    level, edges = mer._solve_edges(v - fixed, launches, names, spu, start, free, length, tails, group_taus,
                                    lead_ui * spu, held=held, gauge=gauge)
    rises, falls = given or (list(edges[len(EDGES)::2]), list(edges[len(EDGES) + 1::2]))
    found = Pam3Edges(edges=dict(zip(EDGES, edges[:len(EDGES)])), level=level, start=(first, first),
                      neighbour_rise=rises, neighbour_fall=falls,
                      neighbour_start=tuple(int(line[0]) for line in neighbour_symbols), residual_rms=0.0,
                      spu=spu, weight=weight, share=share, source="extract_pam3_edges()")
    model = pam3_superpose(found, symbols, neighbour_symbols, start, len(v))
    return replace(found, residual_rms=float(np.sqrt(np.mean((v - model) ** 2))))


def _held(edge, length):
    edge = np.asarray(edge, dtype=float)
    if len(edge) >= length:
        return edge[:length].copy()
    return np.concatenate([edge, np.full(length - len(edge), edge[-1])])


# superposition

def pam3_superpose(record, symbols, neighbour_symbols, start, count, before=None, neighbour_before=None,
                   quantised=False):
    """Noiseless slicer input of `count` samples, symbol n launched at sample start + n * spu.

    record is a characterisation with a PAM3 section, or the section itself. The victim is settled
    at `before` ahead of symbol 0 (its first symbol by default), each neighbour likewise at
    neighbour_before[i]; neighbour_symbols None leaves both neighbours quiet at their start symbols.
    With `quantised` every edge sample and level is taken in whole quanta (statistics.QUANTUM) and
    the waveform is their int64 sum.
    """
    edges = _section(record)
    symbols = _symbols(symbols, "symbols")
    spu = edges.spu
    start = mer._count(start, "start", 0)
    count = mer._count(count, "count", 1)
    mer._covers(symbols, "symbols", spu, start, count)
    before = _before(before, symbols, "victim")

    def level(volts):
        return int(to_quanta(volts)) if quantised else volts

    table = mer.EdgeTable([edges.edges[key] for key in EDGES], spu, quantised=quantised)
    waveform = level(edges.settled_level(before)) + table.waveform(victim_codes(symbols, before), start, count)
    if neighbour_symbols is None:
        return waveform

    if len(neighbour_symbols) != NEIGHBOURS:
        raise ValueError(f"{len(neighbour_symbols)} neighbour sequences for {NEIGHBOURS} characterised neighbours")
    if neighbour_before is None:
        neighbour_before = (None,) * NEIGHBOURS
    for i, (line, settled) in enumerate(zip(neighbour_symbols, neighbour_before)):
        line = _symbols(line, f"neighbour {i} symbols")
        mer._covers(line, f"neighbour {i} symbols", spu, start, count)
        settled = _before(settled, line, f"neighbour {i}")
        table = mer.EdgeTable(neighbour_rows(edges.neighbour_rise[i], edges.neighbour_fall[i]), spu,
                              quantised=quantised)
        offset = level((settled - edges.neighbour_start[i]) * edges.neighbour_final(i))
        waveform += offset + table.waveform(neighbour_codes(line, settled), start, count)
    return waveform


def symbols_from_streams(a, b, a_post, b_post):
    """Symbols and the symbol before them from the driver's four streams, one bit of each a UI.

    a and b must be a thermometer pair (a at least mid, b high), and the post streams the
    previous symbol inverted and swapped, as ternary.post_streams gives them; the symbol before
    the first is read from the first post bits.
    """
    streams = {}
    for name, stream in (("a", a), ("b", b), ("a_post", a_post), ("b_post", b_post)):
        stream = np.asarray(stream)
        if stream.ndim != 1 or stream.size < 2 or not np.all((stream == 0) | (stream == 1)):
            raise ValueError(f"stream {name} is not a sequence of at least two bits")
        streams[name] = stream.astype(np.int8)
    sizes = {name: len(stream) for name, stream in streams.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"streams of unequal length {sizes}")

    a, b, a_post, b_post = streams.values()
    wrong = np.flatnonzero((b == 1) & (a == 0))
    if wrong.size:
        raise ValueError(f"b is high without a at UI {wrong[0]} ({wrong.size} UI in all), which no symbol gives; "
                         f"are a and b swapped?")
    a_before, b_before = 1 - int(b_post[0]), 1 - int(a_post[0])
    if b_before and not a_before:
        raise ValueError("the first post bits are not an inverted thermometer pair")
    expected = ternary.post_streams(a, b, a_before, b_before)
    for name, given, wanted in (("a_post", a_post, expected[0]), ("b_post", b_post, expected[1])):
        wrong = np.flatnonzero(given != wanted)
        if wrong.size:
            raise ValueError(f"{name} differs from the previous symbol inverted and swapped at UI {wrong[0]} "
                             f"({wrong.size} UI in all); is the post tap uninverted or unswapped?")
    return (a + b).astype(np.int8), a_before + b_before


def pam3_superpose_streams(record, a, b, a_post, b_post, neighbour_symbols, start, count, neighbour_before=None):
    """pam3_superpose on the driver's four streams, which must agree with each other."""
    symbols, before = symbols_from_streams(a, b, a_post, b_post)
    return pam3_superpose(record, symbols, neighbour_symbols, start, count, before, neighbour_before)


# the synthetic record

def synthetic_pam3(characterisation, weight=SYNTHETIC_WEIGHT, share=SYNTHETIC_SHARE):
    """PAM3 edges of a linear FFE driver built on an NRZ characterisation's rise after 00.

    With alpha = weight / 32 the pair (y, z) drives (1 - alpha) z + alpha (2 - y) half swings, so
    edge (x, y, z) is ((1 - alpha)(z - y) + alpha (x - y)) / 2 swings of the unit step. Each
    neighbour's half-swing edge is half its NRZ edge. The mid share does not enter a linear driver
    and is only recorded.
    """
    c = characterisation
    if c.victim is None:
        raise ValueError(f"the characterisation at {c.corner} holds no NRZ edges to build the linear driver on")
    rise = np.asarray(c.victim.rise_00, dtype=float)
    swing = float(rise[-1])
    if not swing > 0:
        raise ValueError(f"NRZ rise after 00 ends at {swing:.4g} V, not a positive step")
    unit = rise / swing
    alpha = weight / STEPS

    # the NRZ deck idles every line high, and a plant takes a level above 0.7 VDDQ as high
    idle_high = c.victim.level > 0.7 * c.vddq
    low = c.victim.level - swing if idle_high else c.victim.level
    first = HIGH if idle_high else LOW

    def drive(y, z):
        return ((1 - alpha) * z + alpha * (HIGH - y)) / 2

    edges = {(x, y, z): (drive(y, z) - drive(x, y)) * swing * unit for x, y, z in EDGES}
    return Pam3Edges(edges=edges, level=low + swing * drive(first, first), start=(first, first),
                     neighbour_rise=[0.5 * np.asarray(edge, dtype=float) for edge in c.aggressors.rise],
                     neighbour_fall=[0.5 * np.asarray(edge, dtype=float) for edge in c.aggressors.fall],
                     neighbour_start=(first, first), residual_rms=0.0, spu=c.spu, weight=weight, share=share,
                     source=f"synthetic: linear FFE at weight {weight}/32 on the NRZ rise after 00, "
                            f"neighbours at half their NRZ edges")


def with_synthetic_pam3(characterisation, weight=SYNTHETIC_WEIGHT, share=SYNTHETIC_SHARE, digits=None):
    """A copy of an NRZ characterisation with a synthetic PAM3 section, its edges rounded to `digits`."""
    section = synthetic_pam3(characterisation, weight, share)
    if digits is not None:
        section = replace(section, edges={key: np.round(edge, digits) for key, edge in section.edges.items()},
                          neighbour_rise=[np.round(edge, digits) for edge in section.neighbour_rise],
                          neighbour_fall=[np.round(edge, digits) for edge in section.neighbour_fall],
                          level=round(section.level, digits))
    return replace(characterisation, pam3=section)


COMMAND = "python3 -m dilinkscan.pam3mer"


def main(argv=None):
    # Run as a script this file is __main__, so the record's own import of it holds the classes
    from dilinkscan import pam3mer
    from dilinkscan.characterise import Characterisation

    parser = argparse.ArgumentParser(description="PAM3 plant fixtures from the NRZ ones, by a linear FFE driver")
    parser.add_argument("source", type=Path, help="an NRZ fixture, tests/cases/plant_CORNER.json")
    parser.add_argument("fixture", type=Path, help="the fixture to write, tests/cases/pam3_plant_CORNER.json")
    parser.add_argument("--weight", type=int, default=SYNTHETIC_WEIGHT)
    parser.add_argument("--share", type=int, default=SYNTHETIC_SHARE)
    arguments = parser.parse_args(argv)
    record = Characterisation.from_json(arguments.source)
    if record.pam3 is not None:
        raise SystemExit(f"{arguments.source} already holds a PAM3 section")
    note = (f"generated by `{COMMAND} {arguments.source} {arguments.fixture}` from the NRZ fixture at "
            f"{record.corner}, FFE weight {arguments.weight}/32 and share {arguments.share}/64; "
            f"synthetic PAM3 edges, do not edit")
    record = pam3mer.with_synthetic_pam3(record, arguments.weight, arguments.share, SYNTHETIC_DIGITS)
    record.to_json(arguments.fixture, generated=note)
    print(f"{arguments.fixture}: {record.corner}, {arguments.fixture.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
