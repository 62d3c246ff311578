import numpy as np

UNDECIDED_FRACTION = 0.1
LOCK_ERROR_RATE = 0.25


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time {t.shape} and values {v.shape} differ")
    if t.size < 2:
        raise ValueError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"{name} is not a sequence of bits")
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int8)


def crossings(t, v, level, direction):
    t, v = _trace(t, v)
    above = v >= level
    if direction == "rise":
        edges = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction {direction!r} is neither 'rise' nor 'fall'")
    fraction = (level - v[edges]) / (v[edges + 1] - v[edges])
    return t[edges] + fraction * (t[edges + 1] - t[edges])


def sample(t, v, times):
    t, v = _trace(t, v)
    times = np.asarray(times, dtype=float)
    if np.any(~np.isfinite(times)) or np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"sampling times outside the trace [{t[0]:g}, {t[-1]:g}] s")
    return np.interp(times, t, v)


def logic_levels(t, v, times, threshold, swing):
    """1 where the sample is above threshold, refusing samples within 10 % of swing of it."""
    if not swing > 0:
        raise ValueError(f"swing {swing} is not positive")
    values = np.atleast_1d(sample(t, v, times))
    undecided = np.flatnonzero(np.abs(values - threshold) < UNDECIDED_FRACTION * swing)
    if undecided.size:
        i = undecided[0]
        raise ValueError(f"{undecided.size} undecided samples, first {values[i]:.4g} V "
                         f"at {np.atleast_1d(times)[i]:.6g} s")
    return (values > threshold).astype(np.int8)


def interleave(even, odd):
    even = np.asarray(even)
    odd = np.asarray(odd)
    if even.ndim != 1 or odd.ndim != 1:
        raise ValueError("even and odd must be sequences")

    # Bit 0 is even, so only the even side may hold the extra bit
    if len(even) - len(odd) not in (0, 1):
        raise ValueError(f"{len(even)} even and {len(odd)} odd bits do not interleave")
    stream = np.empty(len(even) + len(odd), dtype=np.result_type(even, odd))
    stream[0::2] = even
    stream[1::2] = odd
    return stream


def compare_bits(sent, received, offset):
    """(errors, compared) of received[i] against sent[offset + i]."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if received.size == 0:
        raise ValueError("no received bits")
    if offset < 0 or offset + received.size > sent.size:
        raise ValueError(f"{received.size} bits at offset {offset} run past "
                         f"{sent.size} sent bits")
    errors = int(np.count_nonzero(sent[offset:offset + received.size] != received))
    return errors, int(received.size)


def find_offset(sent, received, candidates):
    candidates = [int(offset) for offset in candidates]
    if not candidates:
        raise ValueError("no candidate offsets")
    errors = [compare_bits(sent, received, offset)[0] for offset in candidates]

    best = min(errors)
    winners = [offset for offset, count in zip(candidates, errors) if count == best]
    if len(winners) > 1:
        raise ValueError(f"offsets {winners} tie at {best} errors")
    if best > LOCK_ERROR_RATE * len(received):
        raise ValueError(f"no lock, best offset {winners[0]} has {best} errors "
                         f"in {len(received)} bits")
    return winners[0]


def eye_height_after_dfe(values, bits, previous_bits):
    """Worst over the previous bit of (lowest 1) minus (highest 0)."""
    values = np.asarray(values, dtype=float)
    bits = _bits(bits, "bits")
    previous_bits = _bits(previous_bits, "previous_bits")
    if values.ndim != 1 or not len(values) == len(bits) == len(previous_bits):
        raise ValueError(f"lengths differ: {values.shape}, {len(bits)}, {len(previous_bits)}")

    heights = []
    for previous in (0, 1):
        ones = values[(bits == 1) & (previous_bits == previous)]
        zeros = values[(bits == 0) & (previous_bits == previous)]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError(f"no samples for a bit after previous bit {previous}")
        heights.append(ones.min() - zeros.max())
    return float(min(heights))


def decision_margin(values, references, offsets, bits):
    """Smallest (values - references - offsets), signed by the sent bit.

    The offset is input referred, so the slicer decides 1 when
    values - references > offsets.
    """
    bits = _bits(bits, "bits")
    values = np.asarray(values, dtype=float)
    if bits.size == 0 or values.shape != bits.shape:
        raise ValueError(f"{values.shape} values for {bits.shape} bits")
    try:
        references, offsets = (np.broadcast_to(np.asarray(x, dtype=float), values.shape)
                               for x in (references, offsets))
    except ValueError:
        raise ValueError("references and offsets must be scalars or match values") from None
    sign = np.where(bits == 1, 1.0, -1.0)
    return float(np.min(sign * (values - references - offsets)))


def energy_per_bit(t, supplies, t0, t1, bits):
    """Energy in J that the sources deliver over [t0, t1], divided by bits.

    Each supply is (voltage, current) with the ngspice branch current, which
    is negative while the source delivers power.
    """
    t = np.asarray(t, dtype=float)
    if not bits > 0:
        raise ValueError(f"bit count {bits} is not positive")
    if not supplies:
        raise ValueError("no supplies")
    if t.ndim != 1 or t.size < 2 or not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] s is not inside the trace")

    # delivered power
    power = np.zeros_like(t)
    for voltage, current in supplies:
        _, current = _trace(t, current)
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
        if not np.all(np.isfinite(voltage)):
            raise ValueError("supply voltage holds a non-finite value")
        power -= voltage * current

    # trapezoid on the window
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    watts = np.concatenate([[np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]])
    energy = np.sum(0.5 * (watts[1:] + watts[:-1]) * np.diff(times))
    return float(energy / bits)
