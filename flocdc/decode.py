"""Bitstream to code, by the controller's decimator."""

from numbers import Integral

CYCLES = 128
CODE_MAX = 4095


def _checked_bits(bits):
    if isinstance(bits, str):
        symbols = list(bits)
        values = []
        for position, symbol in enumerate(symbols):
            if symbol not in ("0", "1"):
                raise ValueError(
                    f"bitstream symbol {symbol!r} at position {position} is not 0 or 1")
            values.append(int(symbol))
        return values

    try:
        symbols = list(bits)
    except TypeError:
        raise ValueError(f"bitstream must be a string or a sequence, not {type(bits).__name__}") from None
    for position, symbol in enumerate(symbols):
        if not isinstance(symbol, Integral) or symbol not in (0, 1):
            raise ValueError(
                f"bitstream symbol {symbol!r} at position {position} is not 0 or 1")
    return [int(symbol) for symbol in symbols]


def code_from_bits(bits):
    """Return the 12-bit code of a 128-bit conversion, first bit first."""
    values = _checked_bits(bits)
    if len(values) != CYCLES:
        raise ValueError(f"bitstream has {len(values)} bits, a conversion has {CYCLES}")

    acc1 = 0
    acc2 = 0
    for bit in values:
        acc1 += bit
        acc2 += acc1

    # round(64 S / 129) in integers; 128 S is even and 129 (2k + 1) odd, so no ties
    return min(CODE_MAX, (128 * acc2 + 129) // 258)


def density(bits):
    """Return the fraction of ones in a bitstream of any non-zero length."""
    values = _checked_bits(bits)
    if not values:
        raise ValueError("bitstream is empty")
    return sum(values) / len(values)
