"""Endpoint-corrected errors of a set of conversions."""

import numpy as np

IDEAL_SPAN_LSB = 2048


def _checked_points(caps, codes):
    caps = np.asarray(caps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if caps.ndim != 1 or codes.ndim != 1:
        raise ValueError("capacitances and codes must be flat sequences")
    if caps.size != codes.size:
        raise ValueError(f"{caps.size} capacitances but {codes.size} codes")
    if caps.size < 3:
        raise ValueError(f"an endpoint fit needs at least 3 points, got {caps.size}")
    if not (np.all(np.isfinite(caps)) and np.all(np.isfinite(codes))):
        raise ValueError("capacitances and codes must be finite")
    if np.unique(caps).size != caps.size:
        raise ValueError("capacitances must be distinct")
    return caps, codes


def endpoint_errors(caps, codes):
    """Return each code minus the line through the lowest and highest
    capacitance, in LSB and in the order the points were given."""
    caps, codes = _checked_points(caps, codes)
    lowest = np.argmin(caps)
    highest = np.argmax(caps)
    slope = (codes[highest] - codes[lowest]) / (caps[highest] - caps[lowest])
    line = codes[lowest] + slope * (caps - caps[lowest])
    return codes - line


def midpoint_error_lsb(caps, codes):
    """Return the absolute endpoint error of the middle of three conversions."""
    caps, codes = _checked_points(caps, codes)
    if caps.size != 3:
        raise ValueError(f"a three-point conversion has 3 points, got {caps.size}")
    middle = np.argsort(caps)[1]
    return float(abs(endpoint_errors(caps, codes)[middle]))


def span_error_pct(code_lo, code_hi):
    """Return the deviation of the 1.0 to 1.6 pF span from 2048 LSB, in percent."""
    if not (np.isfinite(code_lo) and np.isfinite(code_hi)):
        raise ValueError("codes must be finite")
    return float(abs((code_hi - code_lo) / IDEAL_SPAN_LSB - 1) * 100)


def inl_lsb(caps, codes):
    """Return the largest absolute endpoint error, in LSB."""
    return float(np.max(np.abs(endpoint_errors(caps, codes))))
