# ==========================================================================
#  gray.py   Gray and binary code conversions
# ==========================================================================


def to_gray(value):
    return value ^ (value >> 1)


def to_binary(gray):
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def signed_error(stored, expected, bits=8):
    """Stored less expected, modulo 2**bits, as the nearest signed count."""
    span = 1 << bits
    difference = (stored - expected) % span
    return difference - span if difference >= span // 2 else difference
