import numpy as np

# ITU taps (n, m) of x^n + x^m + 1
TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 15: (15, 14), 31: (31, 28)}


def prbs(order: int, count: int, seed: int = 1) -> np.ndarray:
    """Bits of the Fibonacci LFSR b[k] = b[k-n] xor b[k-m].

    Bit j of the seed is the register stage j+1, which holds b[-1-j], so the
    first bit returned is the first one the register shifts in.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS polynomial for order {order}")
    if count < 0:
        raise ValueError(f"negative bit count {count}")
    n, m = TAPS[order]
    if seed <= 0 or seed >= 1 << n:
        raise ValueError(f"seed {seed} is not a nonzero {n}-bit register")

    history = np.array([(seed >> (n - 1 - i)) & 1 for i in range(n)], dtype=np.int8)
    bits = np.concatenate([history, np.zeros(count, dtype=np.int8)])

    # The nearest tap is m bits back, so m bits can be made at once
    k = n
    while k < n + count:
        stop = min(k + m, n + count)
        bits[k:stop] = bits[k - n:stop - n] ^ bits[k - m:stop - m]
        k = stop
    return bits[n:]


def byte_bits(words):
    """tx_data bytes as line bits, bit 0 of each byte first, as the mux tree sends them."""
    words = np.asarray(words, dtype=np.int64)
    if words.ndim != 1 or words.size == 0 or np.any((words < 0) | (words > 255)):
        raise ValueError("tx_data words must be bytes")
    return ((words[:, None] >> np.arange(8)[None, :]) & 1).astype(np.int8).ravel()


def is_prbs7(bits):
    """True where every bit is the xor of the bits 7 and 6 before it and not every bit is 0."""
    bits = np.asarray(bits, dtype=np.int8)
    return len(bits) > 7 and bool(np.any(bits)) and bool(np.all(bits[7:] == bits[:-7] ^ bits[1:-6]))
