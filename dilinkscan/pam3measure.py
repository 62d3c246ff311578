"""Measurements of the PAM3 lane on sampled slicer inputs and decisions."""

import numpy as np

from dilinkscan import ternary
from dilinkscan.measure import LOCK_ERROR_RATE

# the eyes and the symbols on either side of each: (name, symbol below, symbol above)
EYES = (("upper", ternary.MID, ternary.HIGH), ("lower", ternary.LOW, ternary.MID))
# slicer indices in thr_code order e+ e- o+ o-, by eye and phase
EYE_SLICER = {("upper", 0): 0, ("lower", 0): 1, ("upper", 1): 2, ("lower", 1): 3}


def _symbols(symbols, name):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1:
        raise ValueError(f"{name} is not a sequence of symbols")
    if symbols.size and not np.all((symbols >= ternary.LOW) & (symbols <= ternary.HIGH)
                                   & (symbols == np.round(symbols))):
        raise ValueError(f"{name} holds values other than the symbols 0, 1 and 2")
    return symbols.astype(np.int8)


def _matched(values, symbols, phases):
    """values as (n,), one trace for every slicer, or (4, n), each slicer's own samples in thr_code order."""
    values = np.asarray(values, dtype=float)
    symbols = _symbols(symbols, "symbols")
    phases = np.asarray(phases)
    if values.ndim == 1:
        values = np.broadcast_to(values, (4,) + values.shape)
    if values.ndim != 2 or values.shape[0] != 4 or not values.shape[1:] == symbols.shape == phases.shape:
        raise ValueError(f"lengths differ: {values.shape}, {symbols.shape}, {phases.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold a non-finite number")
    if not np.all((phases == 0) | (phases == 1)):
        raise ValueError("phases must be 0 (even) or 1 (odd)")
    return values, symbols, phases


def eye_heights(values, symbols, phases):
    """Each eye's height at each phase: lowest sample of the symbol above less the highest of the one below.

    Each eye and phase is read from the samples of its own slicer.
    """
    values, symbols, phases = _matched(values, symbols, phases)
    heights = {}
    for name, below, above in EYES:
        for phase in (0, 1):
            own = values[EYE_SLICER[name, phase]]
            high = own[(symbols == above) & (phases == phase)]
            low = own[(symbols == below) & (phases == phase)]
            if high.size == 0 or low.size == 0:
                raise ValueError(f"no samples of symbol {below} or {above} at phase {phase} for the {name} eye")
            heights[name, phase] = float(high.min() - low.max())
    return heights


def eye_height(values, symbols, phases):
    """The worse of the upper and lower eyes and of the two phases, with which one it was."""
    heights = eye_heights(values, symbols, phases)
    worst = min(heights, key=heights.get)
    return heights[worst], worst


def decision_margin(values, references, offsets, symbols, phases):
    """Smallest margin of any slicer on the symbols that its eye separates.

    references is (4, n), each slicer's DAC output at the samples, and offsets its input-referred
    offset, in thr_code order. A slicer decides 1 when values - reference > offset; the upper
    slicers must decide 1 on HIGH and 0 on MID, the lower 1 on MID and 0 on LOW.
    """
    values, symbols, phases = _matched(values, symbols, phases)
    references = np.asarray(references, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if references.shape != values.shape or offsets.shape != (4,):
        raise ValueError(f"references {references.shape} and offsets {offsets.shape} do not fit four slicers")
    margins = []
    for name, below, above in EYES:
        for phase in (0, 1):
            slicer = EYE_SLICER[name, phase]
            chosen = ((symbols == above) | (symbols == below)) & (phases == phase)
            if not np.any(chosen):
                raise ValueError(f"no samples for the {name} eye at phase {phase}")
            sign = np.where(symbols[chosen] == above, 1.0, -1.0)
            margins.append(np.min(sign * (values[slicer, chosen] - references[slicer, chosen] - offsets[slicer])))
    return float(min(margins))


def align(sent, received, candidates):
    """The offset at which received[i] matches sent[offset + i] with the fewest symbol errors."""
    sent = _symbols(sent, "sent")
    received = _symbols(received, "received")
    candidates = [int(offset) for offset in candidates]
    if not candidates or received.size == 0:
        raise ValueError("no candidate offsets or no received symbols")
    errors = []
    for offset in candidates:
        if offset < 0 or offset + received.size > sent.size:
            raise ValueError(f"{received.size} symbols at offset {offset} run past {sent.size} sent")
        errors.append(int(np.count_nonzero(sent[offset:offset + received.size] != received)))
    best = min(errors)
    winners = [offset for offset, count in zip(candidates, errors) if count == best]
    if len(winners) > 1:
        raise ValueError(f"offsets {winners} tie at {best} symbol errors")
    if best > LOCK_ERROR_RATE * received.size:
        raise ValueError(f"no lock, best offset {winners[0]} has {best} symbol errors in {received.size}")
    return winners[0]


def compare_decoded(sent_bits, received_symbols):
    """(bit errors, bits compared, invalid pairs) of received symbols, decoded pair by pair from their first.

    received_symbols must start on the first symbol of a pair and be as long as the pairs that
    carry sent_bits.
    """
    sent_bits = np.asarray(sent_bits, dtype=np.int8)
    received = _symbols(received_symbols, "received symbols")
    if sent_bits.size == 0 or sent_bits.size % 3 or received.size != 2 * sent_bits.size // 3:
        raise ValueError(f"{received.size} symbols do not carry {sent_bits.size} bits in 3b2s")
    bits, invalid = ternary.decode(received)
    return int(np.count_nonzero(bits != sent_bits)), int(sent_bits.size), invalid


def rlm(high, middle, low):
    """Level mismatch 2 min(high - middle, middle - low) / (high - low)."""
    if not high > low:
        raise ValueError(f"high level {high} is not above low level {low}")
    return 2 * min(high - middle, middle - low) / (high - low)
