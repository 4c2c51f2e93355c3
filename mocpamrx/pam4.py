# ---------------------------------------------------------------------------
# pam4.py: PRBS15 source and Gray PAM4 symbol mapping
# ---------------------------------------------------------------------------
import numpy as np

PRBS15_PERIOD        = 32767
PRBS15_MASK          = 0x7FFF

# Longest runs over one period, with XOR feedback
PRBS15_LONGEST_ONES  = 15
PRBS15_LONGEST_ZEROS = 14


# Feedback taps of each PRBS: b[k] = b[k-tap] xor b[k-order]
PRBS_TAPS = {7: 6, 15: 14, 31: 28}


def prbs(n, seed, order=15):
    """n bits of PRBS7, PRBS15 or PRBS31; seed bit order-1 is the oldest bit."""
    if order not in PRBS_TAPS:
        raise ValueError(f"PRBS order must be one of {sorted(PRBS_TAPS)}, got {order!r}")
    mask = (1 << order) - 1
    if not isinstance(seed, (int, np.integer)) or not 0 < seed <= mask:
        raise ValueError(f"PRBS{order} seed must be a nonzero {order}-bit state, "
                         f"got {seed!r}")
    if not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")

    tap = PRBS_TAPS[order]
    state = int(seed)
    bits = np.empty(n, dtype=np.int8)
    for k in range(n):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits[k] = bit
    return bits


def prbs15(n, seed):
    """n bits with b[k] = b[k-14] xor b[k-15]; seed bit 14 is the oldest bit."""
    return prbs(n, seed, 15)


def _bit_array(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def level_array(levels, name="levels"):
    array = np.asarray(levels)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)) or not np.all(array == np.round(array)):
        raise ValueError(f"{name} must hold whole numbers")
    if array.min() < 0 or array.max() > 3:
        raise ValueError(f"{name} holds values outside 0..3")
    return array.astype(np.int8)


# ---------------------------------------------------------------------------
# Gray mapping
# ---------------------------------------------------------------------------

def gray_level(msb, lsb):
    """PAM4 level of (msb, lsb): 00 -> 0, 01 -> 1, 11 -> 2, 10 -> 3."""
    msb = _bit_array(msb, "msb")
    lsb = _bit_array(lsb, "lsb")
    if msb.size != lsb.size:
        raise ValueError("msb and lsb streams differ in length")
    return 2 * msb + (msb ^ lsb)


def gray_bits(levels):
    """(msb, lsb) of each PAM4 level."""
    levels = level_array(levels)
    msb = levels >> 1
    return msb, msb ^ (levels & 1)


def driver_bits(levels):
    """(b1, b0) of the binary-weighted driver: b1 two units, b0 one unit."""
    levels = level_array(levels)
    return levels >> 1, levels & 1


def lane_symbols(n, msb_seed, lsb_seed, order=15):
    """Gray PAM4 levels of two PRBS streams, the seeds cut to the order."""
    mask = (1 << order) - 1
    msb_seed, lsb_seed = msb_seed & mask, lsb_seed & mask
    # Equal seeds would make lsb == msb and send only levels 0 and 2
    if msb_seed == lsb_seed:
        raise ValueError("MSB and LSB seeds must differ")
    return gray_level(prbs(n, msb_seed, order), prbs(n, lsb_seed, order))


# ---------------------------------------------------------------------------
# Slicer decode
# ---------------------------------------------------------------------------

def levels_from_slicers(q_low, q_mid, q_high):
    """Thermometer decode by count; returns (levels, bubble count)."""
    q_low = _bit_array(q_low, "q_low")
    q_mid = _bit_array(q_mid, "q_mid")
    q_high = _bit_array(q_high, "q_high")
    if not q_low.size == q_mid.size == q_high.size:
        raise ValueError("slicer streams differ in length")

    levels = q_low + q_mid + q_high
    bubbles = (q_mid > q_low) | (q_high > q_mid)
    return levels, int(np.count_nonzero(bubbles))
