# ---------------------------------------------------------------------------
# pam4.py: PRBS15 source and Gray PAM4 symbol mapping
# ---------------------------------------------------------------------------
import numpy as np

PRBS15_PERIOD        = 32767
PRBS15_MASK          = 0x7FFF

# Longest runs over one period, with XOR feedback
PRBS15_LONGEST_ONES  = 15
PRBS15_LONGEST_ZEROS = 14


def prbs15(n, seed):
    """n bits with b[k] = b[k-14] xor b[k-15]; seed bit 14 is the oldest bit."""
    if not isinstance(seed, (int, np.integer)) or not 0 < seed <= PRBS15_MASK:
        raise ValueError(f"PRBS15 seed must be a nonzero 15-bit state, got {seed!r}")
    if not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")

    state = int(seed)
    bits = np.empty(n, dtype=np.int8)
    for k in range(n):
        bit = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | bit) & PRBS15_MASK
        bits[k] = bit
    return bits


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


def lane_symbols(n, msb_seed, lsb_seed):
    # Equal seeds would make lsb == msb and send only levels 0 and 2
    if msb_seed == lsb_seed:
        raise ValueError("MSB and LSB seeds must differ")
    return gray_level(prbs15(n, msb_seed), prbs15(n, lsb_seed))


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
