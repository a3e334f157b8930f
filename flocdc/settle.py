"""Wake-up time and settling of the bias lines, read from a whole-circuit transient.

A line is judged at the ends of the clock phases, 10 ns before each CLK edge. Its settled
value is the mean over the last conversion cycles of a wake, taken separately for the ends of
phase 1 and of phase 2, so a ripple that follows the bitstream is averaged and not read as
motion. The tolerance is 1% of the line's distance from its rail (VDDA for a PMOS gate line,
ground otherwise). The excursion of a line in a phase is its worst distance from the settled
value at that phase's end, taken over every time point of the phase while converting, so a
kick within the phase counts too (phase 1 is CLK high)."""

from dataclasses import dataclass, field

import numpy as np

from .waveform import falling_edges

TOLERANCE = 0.01
REFERENCE_CYCLES = 8
MINIMUM_CYCLES = 12
SAMPLE_BEFORE_EDGE = 10e-9


@dataclass
class Wake:
    """One wake: START and RUN rising, and each line's worst deviation as a fraction."""

    start: float
    run: float
    at_run: dict = field(default_factory=dict)
    ripple: dict = field(default_factory=dict)
    excursion: dict = field(default_factory=dict)
    excursion_phase_two: dict = field(default_factory=dict)
    phase_one_ends: np.ndarray = field(default_factory=lambda: np.zeros(0))

    @property
    def time(self):
        return self.run - self.start

    def failures(self, tolerance=TOLERANCE):
        """Return a line for every deviation over the tolerance."""
        found = []
        for name, deviation in self.at_run.items():
            if deviation > tolerance:
                found.append(f"{name} is {deviation * 100:.2f}% off its settled value when RUN rises")
        for name, deviation in self.ripple.items():
            if deviation > tolerance:
                found.append(f"{name} moves {deviation * 100:.2f}% off its settled value while converting")
        return found


def rising_edges(time, values, vddd):
    """Return the times at which a logic signal rises through VDDD / 2, with the same
    hysteresis as the falling edges."""
    return falling_edges(time, vddd - np.asarray(values, dtype=float), vddd)


def checked(values, name):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds values that are not numbers")
    return values


def settled_value(reference, rail, name):
    """Return the mean of a line's reference samples and its scale for the tolerance.

    The line counts as still moving when the mean of the later half of the samples differs
    from that of the earlier half by more than the tolerance."""
    reference = np.asarray(reference, dtype=float)
    mean = float(np.mean(reference))
    scale = abs(mean - rail)
    if scale == 0:
        raise ValueError(f"{name} ends on its rail, so it has no settled value")
    half = reference.size // 2
    if abs(np.mean(reference[half:]) - np.mean(reference[:half])) > TOLERANCE * scale:
        raise ValueError(f"{name} is still moving at the end of the run")
    return mean, scale


def judge_wake(table, start_time, end_time, vdd, vddd, lines, pmos_lines, run, clock):
    """Return the Wake that starts at start_time, judged up to end_time or until RUN falls."""
    time = table.time
    run_values = checked(table.column(run), run)
    run_rises = rising_edges(time, run_values, vddd)
    run_rises = run_rises[(run_rises > start_time) & (run_rises < end_time)]
    if run_rises.size == 0:
        raise ValueError(f"{run} does not rise after START at {start_time * 1e6:.3f} us")
    run_time = float(run_rises[0])
    run_falls = falling_edges(time, run_values, vddd)
    run_falls = run_falls[(run_falls > run_time) & (run_falls < end_time)]
    if run_falls.size:
        end_time = float(run_falls[0])

    clock_values = checked(table.column(clock), clock)
    rises = rising_edges(time, clock_values, vddd) - SAMPLE_BEFORE_EDGE
    falls = falling_edges(time, clock_values, vddd) - SAMPLE_BEFORE_EDGE
    before_run = rises[(rises > start_time) & (rises < run_time)]
    if before_run.size == 0:
        raise ValueError(f"no CLK rising edge between START and {run}")
    at_run_instant = before_run[-1]

    # ends of phase 2 (before CLK rises) and of phase 1 (before CLK falls) while converting
    phase_ends = []
    for instants in (rises, falls):
        converting = instants[(instants > run_time) & (instants < end_time)]
        if converting.size < MINIMUM_CYCLES:
            raise ValueError(f"{converting.size} conversion cycles after {run} rises, "
                             f"at least {MINIMUM_CYCLES} are needed")
        phase_ends.append(converting)

    wake = Wake(start=start_time, run=run_time, phase_one_ends=phase_ends[1])
    while_converting = (time > run_time) & (time < end_time)
    clock_high = clock_values > vddd / 2
    phase_one = while_converting & clock_high
    phase_two = while_converting & ~clock_high
    for name in lines:
        rail = vdd if name in pmos_lines else 0.0
        values = checked(table.column(name), name)
        worst_ripple = 0.0
        for index, instants in enumerate(phase_ends):
            samples = np.interp(instants, time, values)
            mean, scale = settled_value(samples[-REFERENCE_CYCLES:], rail, name)
            worst_ripple = max(worst_ripple, float(np.max(np.abs(samples - mean))) / scale)
            if index == 0:
                at_run = float(np.interp(at_run_instant, time, values))
                wake.at_run[name] = abs(at_run - mean) / scale
                wake.excursion_phase_two[name] = float(np.max(np.abs(values[phase_two] - mean))) / scale
            else:
                wake.excursion[name] = float(np.max(np.abs(values[phase_one] - mean))) / scale
        wake.ripple[name] = worst_ripple
    return wake


def wakes(table, vdd, vddd, lines, pmos_lines=(), start="v(start)", run="v(xdut.run)", clock="v(clk)"):
    """Return one Wake for every rise of START, each judged up to the next one."""
    starts = rising_edges(table.time, checked(table.column(start), start), vddd)
    if starts.size == 0:
        raise ValueError(f"{start} never rises through {vddd / 2:.3f} V")
    ends = list(starts[1:]) + [float(table.time[-1])]
    return [judge_wake(table, float(begin), float(end), vdd, vddd, lines, pmos_lines, run, clock)
            for begin, end in zip(starts, ends)]


def spread(table, minuend, subtrahend, instants):
    """Return the spread (largest less smallest) of minuend - subtrahend at the given instants."""
    if len(instants) == 0:
        raise ValueError("no instants to sample")
    difference = checked(table.column(minuend), minuend) - checked(table.column(subtrahend), subtrahend)
    samples = np.interp(instants, table.time, difference)
    return float(np.max(samples) - np.min(samples))
