"""The plant at any FFE weight and mid share, by a linear driver around the characterised record."""

from dataclasses import replace

import numpy as np

from dilinkscan import ternary
from dilinkscan.pam3mer import EDGES
from dilinkscan.plant import Pam3Plant, Plant
from dilinkscan.ternary import HIGH, LOW, MID, SHARE_STEPS, STEPS


def check_setting(weight, share):
    for name, value, top in (("FFE weight", weight, STEPS - 1), ("mid share", share, SHARE_STEPS)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ValueError(f"{name} {value!r} is not a whole 0 to {top}")


def drive(weight, share, centred_share):
    """Slicer level of each settled pair (y, z) in swings above the low rail, for a linear driver.

    The main tap drives 1 - alpha of the conductance with z and the post tap alpha with y inverted
    and swapped, so a previous mid drives the post tap to its own mid. A mid sits halfway at
    centred_share, and each step of share (in 64ths) moves it by 1/64 of its tap's swing.
    """
    check_setting(weight, share)
    alpha = weight / STEPS
    level = {LOW: 0.0, MID: 0.5 + (share - centred_share) / SHARE_STEPS, HIGH: 1.0}
    return lambda y, z: (1 - alpha) * level[z] + alpha * level[HIGH - y]


def pam3_section(characterisation, weight, share):
    """The record's PAM3 edges moved from their own weight and share to these.

    Each edge (x, y, z) changes by the linear driver's change of (drive(y, z) - drive(x, y)) times
    the NRZ rise after 00, and the start level likewise, so the record's own weight and share give
    its edges back exactly. The record's mid is taken to sit halfway at its own share.
    """
    c = characterisation
    base = getattr(c, "pam3", None)
    if base is None:
        raise ValueError(f"the characterisation at {c.corner} holds no pam3 section")
    check_setting(weight, share)
    if (weight, share) == (base.weight, base.share):
        return base
    if c.victim is None:
        raise ValueError(f"the characterisation at {c.corner} holds no NRZ rise to move its PAM3 edges by")
    rise = np.asarray(c.victim.rise_00, dtype=float)
    swing = float(rise[-1])
    if not swing > 0:
        raise ValueError(f"NRZ rise after 00 ends at {swing:.4g} V, not a positive step")
    if len(rise) != base.length:
        raise ValueError(f"NRZ rise of {len(rise)} samples against PAM3 edges of {base.length}")

    new = drive(weight, share, base.share)
    old = drive(base.weight, base.share, base.share)
    edges = {(x, y, z): base.edges[(x, y, z)] + rise * ((new(y, z) - new(x, y)) - (old(y, z) - old(x, y)))
             for x, y, z in EDGES}
    first = base.start[0]
    level = base.level + swing * (new(first, first) - old(first, first))
    return replace(base, edges=edges, level=level, weight=int(weight), share=int(share),
                   source=f"{base.source}; moved to weight {weight}/32 and share {share}/64 by a linear driver")


def at_setting(characterisation, weight, share):
    """A copy of a PAM3 record with its section at this weight and share."""
    return replace(characterisation, pam3=pam3_section(characterisation, weight, share))


class FfeOracle:
    """The reference rule's oracle with the driver at a weight and share that the rule sets.

    Each setting gets its own plant from the record as characterised, NRZ by the post tap of
    Plant and PAM3 by pam3_section. In NRZ both groups of each tap carry the bit, so the share
    does not enter.
    """

    def __init__(self, characterisation, pam3, weight=0, share=ternary.NRZ_SHARE, **options):
        if pam3 and getattr(characterisation, "pam3", None) is None:
            raise ValueError(f"the characterisation at {characterisation.corner} holds no pam3 section")
        self.characterisation = characterisation
        self.pam3 = bool(pam3)
        self.options = options
        self.plants = {}
        self.settings = []
        self.set_ffe(weight, share)

    def set_ffe(self, weight, share):
        check_setting(weight, share)
        self.weight, self.share = int(weight), int(share)
        self.settings.append((self.weight, self.share))

    @property
    def plant(self):
        key = (self.weight, self.share) if self.pam3 else self.weight
        found = self.plants.get(key)
        if found is None:
            if self.pam3:
                found = Pam3Plant(at_setting(self.characterisation, self.weight, self.share), **self.options)
            else:
                found = Plant(self.characterisation, ffe_weight=self.weight, **self.options)
            self.plants[key] = found
        return found

    def steady_stream(self, thr_codes, dly_code, dfe_mode):
        return self.plant.steady_stream(thr_codes, dly_code, dfe_mode)

    def steady_symbols(self, thr_codes, dly_code, coded=True):
        return self.plant.steady_symbols(thr_codes, dly_code, coded)

    def zq_strong(self, *arguments, **keywords):
        return self.plant.zq_strong(*arguments, **keywords)


# the linear driver against a characterised section

def linear_difference(characterisation, symbols=None):
    """How far the record's PAM3 line lies from the linear driver at its own weight and share.

    The linear driver is built on the record's own NRZ rise after 00, the edge that pam3_section
    moves every record by. A single solved edge carries a gauge, so we compare what the edges
    predict: the victim's line alone over one period of the 3b2s PRBS7 pattern (after a period
    to settle), and the settled level of each symbol. Returns the largest and the rms difference of
    the line in volts and the level differences, record less linear driver.
    """
    from dilinkscan import pam3mer
    from dilinkscan.training import PAM3_PATTERN

    section = getattr(characterisation, "pam3", None)
    if section is None:
        raise ValueError(f"the characterisation at {characterisation.corner} holds no pam3 section")
    linear = pam3mer.synthetic_pam3(characterisation, section.weight, section.share)
    pattern = PAM3_PATTERN if symbols is None else np.asarray(symbols)
    line = np.tile(pattern, 3)
    period = len(pattern) * section.spu
    lines = [pam3mer.pam3_superpose(edges, line, None, 0, len(line) * section.spu)[period:2 * period]
             for edges in (section, linear)]
    difference = lines[0] - lines[1]
    levels = {symbol: section.settled_level(symbol) - linear.settled_level(symbol) for symbol in (LOW, MID, HIGH)}
    return {"largest": float(np.abs(difference).max()), "rms": float(np.sqrt(np.mean(difference ** 2))),
            "levels": levels}


# a record on which no FFE weight helps

def settled_within_a_ui(characterisation, weight=0, share=None):
    """A copy of a PAM3 record whose victim edges settle within one UI of their half-swing crossing.

    Every NRZ edge becomes the same raised-cosine step of half a UI, centred where the record's rise
    after 00 crosses half its swing, and the PAM3 section is rebuilt on it by the linear driver at
    this weight and share (the record's own share by default). With no ISI left to cancel, any FFE
    weight only takes swing off the eye. Neighbours, slicers and timing stay the record's.
    """
    from dilinkscan import mer, pam3mer

    c = characterisation
    share = c.pam3.share if share is None else share
    rise = np.asarray(c.victim.rise_00, dtype=float)
    swing = float(rise[-1])
    spu = c.spu
    crossing = np.argmax(rise >= 0.5 * swing) / spu
    t = np.arange(len(rise)) / spu
    ramp = np.clip((t - crossing) / 0.5 + 0.5, 0.0, 1.0)
    step = swing * 0.5 * (1 - np.cos(np.pi * ramp))
    victim = mer.VictimEdges(level=c.victim.level, rise_00=step, rise_10=step.copy(), fall_11=-step,
                             fall_01=-step.copy(), residual_rms=0.0, spu=spu)
    record = replace(c, victim=victim, pam3=None)
    return replace(record, pam3=pam3mer.synthetic_pam3(record, weight, share))


COMMAND = "python3 -m dilinkscan.ffe"


def print_rule(record):
    """The reference rule with FFE training on the record and on its linear twin, from its own setting."""
    from dilinkscan import pam3mer
    from dilinkscan.training import Settings, train

    section = record.pam3
    units = record.extra.get("zq_units") if record.extra else None
    legs = (units["pull_up"], units["pull_down"]) if units else None
    twin = replace(record, pam3=pam3mer.synthetic_pam3(record, section.weight, section.share))
    for name, plant in (("record", record), ("linear twin", twin)):
        result = train(FfeOracle(plant, True, weight=section.weight, share=section.share),
                       Settings(ffe_train=True, weight=section.weight, share=section.share, leg_units=legs), pam3=True)
        openings = " ".join(f"{weight}:{opening}" for weight, opening in result.weight_scan)
        print(f"{name}: {result.state}, weight {result.weight}, share {result.share}, codes {result.thr_codes} at "
              f"delay {result.dly_code}; openings {openings}; share walk {result.share_walk}")


def main(argv=None):
    import argparse
    from pathlib import Path

    from dilinkscan.characterise import Characterisation

    parser = argparse.ArgumentParser(description="a PAM3 fixture whose edges settle within one UI, or with "
                                                 "--check how far a record lies from the linear driver")
    parser.add_argument("source", type=Path, help="a PAM3 fixture, tests/cases/pam3_plant_CORNER.json")
    parser.add_argument("fixture", type=Path, nargs="?", help="the fixture to write")
    parser.add_argument("--check", action="store_true", help="print linear_difference of the source instead")
    arguments = parser.parse_args(argv)
    source = Characterisation.from_json(arguments.source)
    if arguments.check:
        found = linear_difference(source)
        levels = ", ".join(f"{name} {found['levels'][symbol] * 1e3:+.2f}"
                           for name, symbol in (("low", LOW), ("mid", MID), ("high", HIGH)))
        print(f"{arguments.source}: weight {source.pam3.weight}/32, share {source.pam3.share}/64; the victim's line "
              f"over the 3b2s PRBS7 period differs by {found['largest'] * 1e3:.2f} mV at most and "
              f"{found['rms'] * 1e3:.2f} mV rms; settled levels {levels} mV")
        print_rule(source)
        return 0
    if arguments.fixture is None:
        parser.error("a fixture to write is needed without --check")
    record = settled_within_a_ui(source)
    note = (f"generated by `{COMMAND} {arguments.source} {arguments.fixture}`: the {record.corner} fixture with "
            f"every victim edge a half-UI raised-cosine step, so that FFE weight 0 is best; do not edit")
    record.to_json(arguments.fixture, generated=note)
    print(f"{arguments.fixture}: {record.corner}, {arguments.fixture.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
