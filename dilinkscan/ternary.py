"""PAM3 line coding (3b2s), the driver's thermometer streams and the split of ZQ units among its groups.

dq_logic's RTL follows these rules bit for bit, and the pam3 bench, the plant and the model decode with them.
"""

import numpy as np

LOW, MID, HIGH = 0, 1, 2

# 3b2s: value v = b0 + 2 b1 + 4 b2 (b0 sent first) maps to pair index v + 1 = 3 first + second, so
# the pair (LOW, LOW) is never sent
PAIRS = tuple(((value + 1) // 3, (value + 1) % 3) for value in range(8))
PAIR_VALUE = {pair: value for value, pair in enumerate(PAIRS)}
INVALID_PAIR = (LOW, LOW)

# Driver groups, each of binary-weighted segments. The main groups carry bits 0 to 2 in binary and
# two 8-unit segments that fill from bit 3 up, as today's leg; the post groups have bits 0 to 2 only.
GROUPS = ("main_a", "main_b", "post_a", "post_b")
GROUP_SEGMENTS = {"main_a": (1, 2, 4, 8, 8), "main_b": (1, 2, 4, 8, 8), "post_a": (1, 2, 4), "post_b": (1, 2, 4)}
GROUP_UNITS = {name: sum(weights) for name, weights in GROUP_SEGMENTS.items()}
GROUP_BITS = {name: len(weights) for name, weights in GROUP_SEGMENTS.items()}
# bit offset of each group in a leg's 16-bit code, main_a in bits 4:0
GROUP_OFFSET = {"main_a": 0, "main_b": 5, "post_a": 10, "post_b": 13}
LEG_BITS = 16

# FFE weight alpha = weight / 32. Each leg gives its own share (in 32nds) of each tap to its a group,
# and both leg shares follow one mid share register in 64ths
STEPS = 32
SHARE_STEPS = 64
NRZ_SHARE = 32
PULL_DOWN, PULL_UP = "zpd", "zpu"


def encode(bits):
    """Bits (a multiple of 3) to symbols, two a group of three."""
    bits = np.asarray(bits, dtype=np.int64)
    if bits.ndim != 1 or len(bits) % 3 or np.any((bits < 0) | (bits > 1)):
        raise ValueError("3b2s takes whole groups of three bits")
    values = bits[0::3] + 2 * bits[1::3] + 4 * bits[2::3]
    pairs = np.array(PAIRS, dtype=np.int8)[values]
    return pairs.ravel()


def decode(symbols):
    """Symbols (an even count) to (bits, invalid pair count); a LOW LOW pair decodes as 000."""
    symbols = np.asarray(symbols, dtype=np.int64)
    if symbols.ndim != 1 or len(symbols) % 2 or np.any((symbols < LOW) | (symbols > HIGH)):
        raise ValueError("3b2s decodes whole pairs of symbols 0 to 2")
    index = 3 * symbols[0::2] + symbols[1::2]
    invalid = index == 0
    values = np.where(invalid, 0, index - 1)
    bits = ((values[:, None] >> np.arange(3)[None, :]) & 1).astype(np.int8).ravel()
    return bits, int(np.count_nonzero(invalid))


def thermometer(symbols):
    """Streams a (symbol at least MID) and b (symbol HIGH)."""
    symbols = np.asarray(symbols, dtype=np.int64)
    if np.any((symbols < LOW) | (symbols > HIGH)):
        raise ValueError("symbols must be 0 to 2")
    return (symbols >= MID).astype(np.int8), (symbols == HIGH).astype(np.int8)


def post_streams(a, b, a_before=0, b_before=0):
    """The post tap's streams, the previous symbol inverted and swapped: a_post[n] = not b[n-1], b_post[n] = not a[n-1].

    a_before and b_before are the streams' last values before the first symbol.
    """
    a = np.asarray(a, dtype=np.int8)
    b = np.asarray(b, dtype=np.int8)
    a_previous = np.concatenate([[a_before], a[:-1]]).astype(np.int8)
    b_previous = np.concatenate([[b_before], b[:-1]]).astype(np.int8)
    return (1 - b_previous).astype(np.int8), (1 - a_previous).astype(np.int8)


def symbols_from_decisions(upper, lower):
    """Symbols from the upper (above the upper threshold) and lower (above the lower) decisions.

    A decision pair that no symbol gives (upper without lower) reads as HIGH.
    """
    upper = np.asarray(upper, dtype=np.int8)
    lower = np.asarray(lower, dtype=np.int8)
    return np.where(upper == 1, HIGH, np.where(lower == 1, MID, LOW)).astype(np.int8)


def levels(symbols, vddq):
    """Symbols to bench source levels LOW, MID and HIGH of a neighbour's 40 ohm driver: 0, VDDQ/2, VDDQ."""
    return np.asarray(symbols, dtype=float) * vddq / 2


# driver groups

def group_code(units, group):
    """A group's segment bits for a unit count: bits 0 to 2 binary, then 8-unit segments from bit 3 up."""
    if not 0 <= units <= GROUP_UNITS[group]:
        raise ValueError(f"{units} units outside {group}'s 0 to {GROUP_UNITS[group]}")
    return (units & 7) | (((1 << (units >> 3)) - 1) << 3)


def group_units(code, group):
    """Inverse of group_code, for a code that it can give."""
    weights = GROUP_SEGMENTS[group]
    if not 0 <= code < 1 << len(weights):
        raise ValueError(f"code {code} is not {len(weights)} bits")
    units = sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
    if group_code(units, group) != code:
        raise ValueError(f"{group} code {code:#x} is not one that the segments are filled in")
    return units


def leg_share(share, leg):
    """A leg's own share in 32nds for a mid share in 64ths.

    An even share gives both legs share / 2. At an odd share the pull-down takes the step above
    and the pull-up the step below (never under 0): a pull-down unit moves the mid about three
    times as far as a pull-up unit, so the mid lands near halfway between the even shares.
    """
    if leg not in (PULL_DOWN, PULL_UP):
        raise ValueError(f"leg {leg!r} is neither {PULL_DOWN} nor {PULL_UP}")
    if not 0 <= share <= SHARE_STEPS:
        raise ValueError(f"share {share} outside 0 to {SHARE_STEPS}")
    half, odd = divmod(share, 2)
    if leg == PULL_DOWN:
        return half + odd
    return max(half - odd, 0)


def split_units(units, leg, weight=0, share=NRZ_SHARE):
    """One leg's calibrated units split among the four groups, as dq_logic splits them.

    post = round(units * weight / 32), main = units - post, and each tap's a group takes
    round(tap * part / 32) with the rest on its b group, where part is the leg's own share
    (leg_share); rounding is half up.
    """
    if not (0 <= weight < STEPS and 0 <= share <= SHARE_STEPS and units >= 0):
        raise ValueError(f"weight {weight} or share {share} out of range, or {units} units")
    part = leg_share(share, leg)
    post = (units * weight + STEPS // 2) // STEPS
    main = units - post
    main_a = (main * part + STEPS // 2) // STEPS
    post_a = (post * part + STEPS // 2) // STEPS
    split = {"main_a": main_a, "main_b": main - main_a, "post_a": post_a, "post_b": post - post_a}
    for group, count in split.items():
        if count > GROUP_UNITS[group]:
            raise ValueError(f"{units} units at weight {weight} and share {share} need {count} on {group}, "
                             f"which has {GROUP_UNITS[group]}")
    return split


def leg_code(units, leg, weight=0, share=NRZ_SHARE):
    """The 16-bit code of one leg (zpd or zpu) for its calibrated units."""
    split = split_units(units, leg, weight, share)
    return sum(group_code(split[group], group) << GROUP_OFFSET[group] for group in GROUPS)


def leg_units(code):
    """Units on each group for a 16-bit leg code."""
    if not 0 <= code < 1 << LEG_BITS:
        raise ValueError(f"leg code {code} is not {LEG_BITS} bits")
    return {group: group_units((code >> GROUP_OFFSET[group]) & ((1 << GROUP_BITS[group]) - 1), group)
            for group in GROUPS}
