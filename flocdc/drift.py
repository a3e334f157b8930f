"""Summing-node drift and U1 tracking of integrator 1 over one conversion.

The drift bench samples, at the end of every phase 2, the summing node against the held
negative input, U1, and U1 less twice the voltage over Cint1. The drift is the mean of the last
16 cycles against the mean of the first 16, so the signal ripple averages out. A part of the U1
error in proportion to U1 only scales the second integrator's input, so it is fitted out and
given as a gain error, and the tracking error is the largest residue."""

import math

import numpy as np

CYCLES = 128
AVERAGED = 16


class DriftError(ValueError):
    """The samples do not give the drift figures."""


def read_samples(text):
    """Return the summing-node, U1 and U1-error samples, one for each conversion cycle in order."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] != "driftsample" or len(fields) != 5:
            raise DriftError(f"line {number} is not a drift sample: {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise DriftError(f"line {number} holds a value that is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DriftError(f"line {number} holds a value that is not finite: {line!r}")
        if values[0] != len(rows):
            raise DriftError(f"line {number} is cycle {values[0]:g}, expected {len(rows)}")
        rows.append(values[1:])
    if len(rows) != CYCLES:
        raise DriftError(f"{len(rows)} cycles sampled, a conversion has {CYCLES}")
    ground, u1, error = np.array(rows).T
    return ground, u1, error


def drift_mv(ground):
    """Return the mean of the last 16 samples less that of the first 16, in mV, as a magnitude."""
    return abs(float(np.mean(ground[-AVERAGED:]) - np.mean(ground[:AVERAGED]))) * 1e3


def u1_tracking(u1, error):
    """Return the part of the U1 error in proportion to U1 (in %) and the largest residue (in mV)."""
    spread = u1 - np.mean(u1)
    if not np.any(spread):
        raise DriftError("U1 does not move, so no gain error can be fitted")
    deviation = error - np.mean(error)
    slope = float(np.mean(spread * deviation) / np.mean(spread * spread))
    residue = deviation - slope * spread
    return slope * 100, float(np.max(np.abs(residue))) * 1e3
