import math
import unittest

import numpy as np

from flocdc import settle
from flocdc.waveform import Table

VDD = 1.2
VDDD = 1.2
PERIOD = 2e-6
STEP = 5e-9
START_TIME = 3.001e-6
RUN_TIME = 11.0e-6
TAU = 2e-6


def table(lines, length=40e-6):
    """CLK rising at 1 us and every 2 us, START and RUN as steps, and the given lines."""
    time = np.arange(0, length, STEP)
    phase = np.mod(time - 1e-6, PERIOD)
    clock = np.where((time >= 1e-6) & (phase < PERIOD / 2), VDDD, 0.0)
    start = np.where(time >= START_TIME, VDDD, 0.0)
    run = np.where(time >= RUN_TIME, VDDD, 0.0)
    names = ["time", "v(clk)", "v(start)", "v(xdut.run)"] + list(lines)
    columns = [time, clock, start, run] + [function(time) for function in lines.values()]
    return Table("synthetic", names, np.column_stack(columns))


def exponential(final, begin, tau=TAU, rail=0.0):
    return lambda time: np.where(time < begin, rail, final + (rail - final) * np.exp(-(time - begin) / tau))


def sampled_after(instant):
    """The first sampling instant (10 ns before a CLK falling edge) at or after a time."""
    falls = 2e-6 + np.arange(40) * PERIOD - settle.SAMPLE_BEFORE_EDGE
    return falls[falls >= instant][0]


class KnownSettling(unittest.TestCase):

    def test_fast_line_gives_first_conversion_cycle(self):
        lines = {"v(xdut.vcm)": exponential(0.46, START_TIME, tau=0.2e-6)}
        wake, _ = settle.wake_time(table(lines), VDD, VDDD, list(lines))
        self.assertAlmostEqual(wake, RUN_TIME - START_TIME, delta=5e-9)

    def test_slow_line_sets_the_time(self):
        # 1% of an exponential is reached after tau ln(100), 9.21 us here.
        lines = {"v(xdut.vcm)": exponential(0.46, START_TIME)}
        wake, settled = settle.wake_time(table(lines), VDD, VDDD, list(lines))
        expected = sampled_after(START_TIME + TAU * math.log(100))
        self.assertAlmostEqual(settled["v(xdut.vcm)"], expected, delta=STEP)
        self.assertAlmostEqual(wake, expected - START_TIME, delta=STEP)

    def test_worst_line_in_either_order(self):
        fast = exponential(0.46, START_TIME, tau=0.2e-6)
        slow = exponential(0.30, START_TIME)
        expected = sampled_after(START_TIME + TAU * math.log(100)) - START_TIME
        for lines in ({"v(a)": fast, "v(b)": slow}, {"v(a)": slow, "v(b)": fast}):
            wake, _ = settle.wake_time(table(lines), VDD, VDDD, list(lines))
            self.assertAlmostEqual(wake, expected, delta=STEP)

    def test_pmos_line_measured_from_vdda(self):
        # A PMOS gate line falls from VDDA to 0.77 V: its 1% band is 4.3 mV, not 7.7 mV.
        lines = {"v(xdut.vbp1)": exponential(0.77, START_TIME, rail=VDD)}
        from_rail, _ = settle.wake_time(table(lines), VDD, VDDD, list(lines), pmos_lines=list(lines))
        from_ground, _ = settle.wake_time(table(lines), VDD, VDDD, list(lines))
        expected = sampled_after(START_TIME + TAU * math.log(100)) - START_TIME
        self.assertAlmostEqual(from_rail, expected, delta=STEP)
        self.assertLess(from_ground, from_rail)

    def test_tolerance_is_one_percent_not_two(self):
        samples = np.array([0.5, 0.491, 0.493, 0.496, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5])
        self.assertEqual(settle.settled_index(samples, 0.5, 0.5), 3)
        self.assertEqual(settle.settled_index(samples, 0.5, 0.5, tolerance=0.02), 0)

    def test_kick_after_settling_counts(self):
        samples = np.array([0.3, 0.5, 0.5, 0.48, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5])
        self.assertEqual(settle.settled_index(samples, 0.5, 0.5), 4)


class BadRuns(unittest.TestCase):

    def test_no_start(self):
        lines = {"v(xdut.vcm)": exponential(0.46, START_TIME)}
        data = table(lines)
        data.values[:, 2] = 0
        with self.assertRaisesRegex(ValueError, "never rises"):
            settle.wake_time(data, VDD, VDDD, list(lines))

    def test_still_moving_at_the_end(self):
        lines = {"v(xdut.vcm)": exponential(0.46, START_TIME, tau=30e-6)}
        with self.assertRaisesRegex(ValueError, "still moving"):
            settle.wake_time(table(lines), VDD, VDDD, list(lines))

    def test_missing_line(self):
        lines = {"v(xdut.vcm)": exponential(0.46, START_TIME)}
        with self.assertRaisesRegex(ValueError, "no column"):
            settle.wake_time(table(lines), VDD, VDDD, ["v(xdut.vbn1)"])

    def test_too_short(self):
        lines = {"v(xdut.vcm)": exponential(0.46, START_TIME, tau=0.2e-6)}
        with self.assertRaisesRegex(ValueError, "samples"):
            settle.wake_time(table(lines, length=16e-6), VDD, VDDD, list(lines))

    def test_line_on_its_rail(self):
        lines = {"v(xdut.vbn1)": lambda time: np.zeros_like(time)}
        with self.assertRaisesRegex(ValueError, "rail"):
            settle.wake_time(table(lines), VDD, VDDD, list(lines))


if __name__ == "__main__":
    unittest.main()
