"""Wake-up time of the bias lines, read from a whole-circuit transient."""

import numpy as np

from .waveform import falling_edges

TOLERANCE = 0.01
REFERENCE_SAMPLES = 5
SAMPLE_BEFORE_EDGE = 10e-9


def first_rise(time, values, threshold, name):
    """Return the first time a signal rises through the threshold."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > threshold
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    if crossings.size == 0:
        raise ValueError(f"{name} never rises through {threshold:.3f} V")
    before = crossings[0]
    fraction = (threshold - values[before]) / (values[before + 1] - values[before])
    return float(time[before] + fraction * (time[before + 1] - time[before]))


def settled_index(samples, reference, scale, tolerance=TOLERANCE):
    """Return the index of the first sample from which every later one stays within
    tolerance * scale of the reference."""
    outside = np.flatnonzero(np.abs(np.asarray(samples, dtype=float) - reference) > tolerance * scale)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def line_settling(instants, samples, rail, name, tolerance=TOLERANCE):
    """Return the instant from which one line stays within tolerance of its final value.

    The final value is the median of the last samples, and the tolerance is taken on the
    line's distance from its rail (VDDA for a PMOS gate line, ground otherwise)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 * REFERENCE_SAMPLES:
        raise ValueError(f"{name}: {samples.size} samples, at least {2 * REFERENCE_SAMPLES} are needed")
    reference = float(np.median(samples[-REFERENCE_SAMPLES:]))
    scale = abs(reference - rail)
    if scale == 0:
        raise ValueError(f"{name} ends on its rail, so it has no settled value")
    tail = samples[-REFERENCE_SAMPLES:]
    if np.any(np.abs(tail - reference) > tolerance * scale):
        raise ValueError(f"{name} is still moving at the end of the run")
    index = settled_index(samples, reference, scale, tolerance)
    return float(instants[index])


def wake_time(table, vdd, vddd, lines, pmos_lines=(), start="v(start)", run="v(xdut.run)", clock="v(clk)"):
    """Return the time from START to the first cycle in which every line has settled.

    Lines are sampled 10 ns before each CLK falling edge, the instant at which the top
    plates and Chold leave Vcm. The first valid cycle is the later of the first
    conversion cycle (RUN rising) and the first sample from which every line stays
    settled."""
    time = table.time
    start_time = first_rise(time, table.column(start), vddd / 2, start)
    run_time = first_rise(time, table.column(run), vddd / 2, run)
    if run_time <= start_time:
        raise ValueError(f"{run} rises at {run_time * 1e6:.3f} us, before {start}")

    instants = falling_edges(time, table.column(clock), vddd) - SAMPLE_BEFORE_EDGE
    instants = instants[instants > start_time]
    settled = {}
    for name in lines:
        rail = vdd if name in pmos_lines else 0.0
        samples = np.interp(instants, time, table.column(name))
        settled[name] = line_settling(instants, samples, rail, name)
    latest = max(settled.values())
    return max(run_time, latest) - start_time, settled
