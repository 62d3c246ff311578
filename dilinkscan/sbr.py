"""Single-bit-response prediction of the lane, from the same characterised edges as the MER model."""

import numpy as np

PATTERN_BITS = 3


# input checks

def _edge(edge, name):
    edge = np.asarray(edge, dtype=float)
    if edge.ndim != 1 or edge.size == 0:
        raise ValueError(f"{name} of shape {edge.shape} is not an edge")
    if not np.all(np.isfinite(edge)):
        raise ValueError(f"{name} holds a non-finite value")
    return edge


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} is not a sequence of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int8)


# pulse responses

def pulse(rise, fall, spu):
    """A 1 UI pulse from a rising edge and the falling edge launched spu samples later.

    The rise is held at its last sample for the UI that the shifted fall adds, as an edge is.
    """
    rise = _edge(rise, "rising edge")
    fall = _edge(fall, "falling edge")
    if rise.shape != fall.shape:
        raise ValueError(f"rising edge of {rise.size} samples and falling edge of {fall.size}")
    if isinstance(spu, bool) or not isinstance(spu, (int, np.integer)) or spu < 1:
        raise ValueError(f"spu {spu!r} is not a positive integer")
    response = np.concatenate([rise, np.full(spu, rise[-1])])
    response[spu:] += fall
    return response


def victim_pulse(victim):
    """An isolated 1 over the low level, which the MER model would give for 00100 as well."""
    return pulse(victim.rise_00, victim.fall_01, victim.spu)


def aggressor_pulses(aggressors):
    return [pulse(rise, fall, aggressors.spu) for rise, fall in zip(aggressors.rise, aggressors.fall)]


def low_level(victim, bits, aggressors=None, aggressor_bits_list=()):
    """The victim's level with every line held low.

    The characterised level is the one with every line settled at its first bit, so each line
    that starts high takes its own falling edge's final value off it.
    """
    level = victim.level + (_edge(victim.fall_01, "victim fall_01")[-1] if bits[0] else 0.0)
    if aggressors is not None:
        for fall, line in zip(aggressors.fall, aggressor_bits_list):
            level += _edge(fall, "aggressor fall")[-1] if line[0] else 0.0
    return float(level)


# superposition

def pulse_train(response, bits, spu, start, count):
    """One pulse a 1 bit, bit n launched at sample start + n * spu.

    The line sits at bits[0] for a whole pulse length before bit 0, so a line that idles high
    carries the pulses of its earlier 1s, as it would in a link tool's long pattern.
    """
    history = -(-len(response) // spu)
    ones = np.flatnonzero(np.concatenate([np.full(history, bits[0], dtype=np.int8), bits])) - history
    wave = np.zeros(count)
    for n in ones:
        launch = start + n * spu
        first, stop = max(launch, 0), min(launch + len(response), count)
        if stop > first:
            wave[first:stop] += response[first - launch:stop - launch]
    return wave


def superpose(victim, bits, aggressors, aggressor_bits_list, spu, start, count):
    """The low level plus one pulse a 1 bit of every line, linearly, with the arguments of mer.superpose."""
    bits = _bits(bits, "bits")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count {count!r} is not a positive integer")
    if isinstance(start, bool) or not isinstance(start, (int, np.integer)) or start < 0:
        raise ValueError(f"start {start!r} is not a sample index")
    if victim.spu != spu:
        raise ValueError(f"victim edges were taken at {victim.spu} samples a UI, not {spu}")
    if start + len(bits) * spu < count:
        raise ValueError(f"{len(bits)} bits end before the {count} samples")

    lines = [(victim_pulse(victim), bits)]
    if aggressors is not None:
        if aggressors.spu != spu:
            raise ValueError(f"aggressor edges were taken at {aggressors.spu} samples a UI, not {spu}")
        if len(aggressor_bits_list) != len(aggressors.rise):
            raise ValueError(f"{len(aggressor_bits_list)} aggressor sequences for "
                             f"{len(aggressors.rise)} characterised aggressors")
        aggressor_bits_list = [_bits(line, f"aggressor {i} bits") for i, line in enumerate(aggressor_bits_list)]
        for line in aggressor_bits_list:
            if start + len(line) * spu < count:
                raise ValueError(f"aggressor sequence of {len(line)} bits ends before the {count} samples")
        lines += list(zip(aggressor_pulses(aggressors), aggressor_bits_list))

    wave = np.full(count, low_level(victim, bits, aggressors, aggressor_bits_list))
    for response, line in lines:
        wave += pulse_train(response, line, spu, start, count)
    return wave


# departures

def worst_bit(errors):
    """Index of the largest error in size, the first of equals."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("no errors to pick the worst from")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold a non-finite value")
    return int(np.argmax(np.abs(errors)))


def pattern(bits, index, previous=PATTERN_BITS):
    """A bit and the bits before it, written like 011->1."""
    bits = _bits(bits, "bits")
    if not previous <= index < len(bits):
        raise ValueError(f"bit {index} has no {previous} bits before it among {len(bits)}")
    before = "".join(str(bit) for bit in bits[index - previous:index])
    return f"{before}->{bits[index]}"
