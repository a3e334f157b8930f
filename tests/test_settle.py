import math
import unittest

import numpy as np

from flocdc import settle
from flocdc.waveform import Table

VDD = 1.2
VDDD = 1.2
PERIOD = 2e-6
STEP = 5e-9
LENGTH = 91e-6
START_TIMES = (2.99e-6, 51.001e-6)
RUN_TIMES = (9.0015e-6, 59.0015e-6)
RUN_ENDS = (41.5e-6, LENGTH)
VCM = 0.46


def window(time, begin, end):
    return (time >= begin) & (time < end)


def table(lines, starts=START_TIMES, runs=RUN_TIMES, length=LENGTH):
    """CLK rising at 1 us and every 2 us, two wakes, and the given lines."""
    time = np.arange(0, length, STEP)
    phase = np.mod(time - 1e-6, PERIOD)
    clock = np.where((time >= 1e-6) & (phase < PERIOD / 2), VDDD, 0.0)
    start = np.zeros_like(time)
    run = np.zeros_like(time)
    for begin in starts:
        start[window(time, begin, begin + 2e-6)] = VDDD
    for begin, end in zip(runs, RUN_ENDS):
        run[window(time, begin, end)] = VDDD
    names = ["time", "v(clk)", "v(start)", "v(xdut.run)"] + list(lines)
    columns = [time, clock, start, run] + [function(time) for function in lines.values()]
    return Table("synthetic", names, np.column_stack(columns))


def settling(final, tau, rail=0.0):
    """A line that starts from its rail at each START and settles exponentially."""
    def function(time):
        values = np.full_like(time, rail)
        for begin, end in zip(START_TIMES, (41.5e-6, LENGTH)):
            inside = window(time, begin, end)
            values[inside] = final + (rail - final) * np.exp(-(time[inside] - begin) / tau)
        return values
    return function


def steady(value):
    return settling(value, 0.1e-6)


def with_ripple(value, fraction):
    """Settled, then stepping by +-fraction of value with every cycle while converting."""
    base = steady(value)

    def function(time):
        values = base(time)
        cycle = np.floor((time - 1e-6) / PERIOD)
        sign = np.where(np.mod(cycle, 2) == 0, 1.0, -1.0)
        converting = window(time, RUN_TIMES[0], RUN_ENDS[0]) | window(time, RUN_TIMES[1], RUN_ENDS[1])
        values[converting] += sign[converting] * fraction * value
        return values
    return function


def judged(lines, pmos_lines=(), **kwargs):
    return settle.wakes(table(lines, **kwargs), VDD, VDDD, list(lines), pmos_lines)


class KnownWakes(unittest.TestCase):

    def test_times_from_start_to_run(self):
        wakes = judged({"v(xdut.vcm)": steady(VCM)})
        self.assertEqual(len(wakes), 2)
        self.assertAlmostEqual(wakes[0].time, RUN_TIMES[0] - START_TIMES[0], delta=STEP)
        self.assertAlmostEqual(wakes[1].time, RUN_TIMES[1] - START_TIMES[1], delta=STEP)
        self.assertEqual(wakes[0].failures(), [])
        self.assertEqual(wakes[1].failures(), [])

    def test_stationary_ripple_is_not_motion(self):
        wakes = judged({"v(xdut.vcm)": with_ripple(VCM, 0.006)})
        for wake in wakes:
            self.assertAlmostEqual(wake.ripple["v(xdut.vcm)"], 0.006, delta=1e-4)
            self.assertEqual(wake.failures(), [])

    def test_ripple_over_one_percent_fails(self):
        wakes = judged({"v(xdut.vcm)": with_ripple(VCM, 0.012)})
        self.assertAlmostEqual(wakes[0].ripple["v(xdut.vcm)"], 0.012, delta=1e-4)
        self.assertTrue(any("while converting" in failure for failure in wakes[0].failures()))

    def test_unsettled_at_run(self):
        # 2% left when RUN rises: the sample 10 ns before that CLK edge is 6 us after START.
        tau = 6e-6 / math.log(50)
        wakes = judged({"v(xdut.vcm)": settling(VCM, tau)})
        self.assertAlmostEqual(wakes[0].at_run["v(xdut.vcm)"], 0.02, delta=5e-4)
        self.assertTrue(any("when RUN rises" in failure for failure in wakes[0].failures()))
        self.assertEqual(wakes[1].failures(), [])

    def test_worst_line_in_either_order(self):
        good = steady(VCM)
        late = settling(0.30, 6e-6 / math.log(50))
        for lines in ({"v(a)": good, "v(b)": late}, {"v(a)": late, "v(b)": good}):
            wakes = judged(lines)
            slow_name = "v(b)" if lines["v(b)"] is late else "v(a)"
            fast_name = "v(a)" if slow_name == "v(b)" else "v(b)"
            self.assertAlmostEqual(wakes[0].at_run[slow_name], 0.02, delta=5e-4)
            self.assertLess(wakes[0].at_run[fast_name], 1e-6)
            self.assertTrue(wakes[0].failures())
            for failure in wakes[0].failures():
                self.assertIn(slow_name, failure)

    def test_pmos_line_measured_from_vdda(self):
        # A PMOS line settling to 0.77 V: 5 mV is 1.2% of its 0.43 V from VDDA, 0.65% of 0.77 V.
        def line(time):
            values = steady(0.77)(time)
            values[window(time, 8e-6, 9e-6)] += 0.005
            return values
        from_rail = judged({"v(xdut.vbp1)": line}, pmos_lines=["v(xdut.vbp1)"])
        from_ground = judged({"v(xdut.vbp1)": line})
        self.assertAlmostEqual(from_rail[0].at_run["v(xdut.vbp1)"], 0.005 / 0.43, delta=1e-4)
        self.assertAlmostEqual(from_ground[0].at_run["v(xdut.vbp1)"], 0.005 / 0.77, delta=1e-4)
        self.assertTrue(from_rail[0].failures())
        self.assertEqual(from_ground[0].failures(), [])

    def test_first_cycle_dip_counts(self):
        def line(time):
            values = steady(VCM)(time)
            values[window(time, 9.5e-6, 10e-6)] -= 0.03 * VCM
            return values
        wakes = judged({"v(xdut.vcm)": line})
        self.assertAlmostEqual(wakes[0].ripple["v(xdut.vcm)"], 0.03, delta=1e-4)
        self.assertTrue(wakes[0].failures())


class BadRuns(unittest.TestCase):

    def test_no_start(self):
        with self.assertRaisesRegex(ValueError, "never rises"):
            judged({"v(xdut.vcm)": steady(VCM)}, starts=())

    def test_run_never_rises(self):
        with self.assertRaisesRegex(ValueError, "does not rise"):
            judged({"v(xdut.vcm)": steady(VCM)}, runs=())

    def test_still_moving_at_the_end(self):
        with self.assertRaisesRegex(ValueError, "still moving"):
            judged({"v(xdut.vcm)": settling(VCM, 30e-6)})

    def test_missing_line(self):
        lines = {"v(xdut.vcm)": steady(VCM)}
        with self.assertRaisesRegex(ValueError, "no column"):
            settle.wakes(table(lines), VDD, VDDD, ["v(xdut.vbn1)"])

    def test_garbled_line(self):
        def line(time):
            values = steady(VCM)(time)
            values[1000] = np.nan
            return values
        with self.assertRaisesRegex(ValueError, "not numbers"):
            judged({"v(xdut.vcm)": line})

    def test_too_few_cycles(self):
        with self.assertRaisesRegex(ValueError, "conversion cycles"):
            judged({"v(xdut.vcm)": steady(VCM)}, length=70e-6)

    def test_line_on_its_rail(self):
        with self.assertRaisesRegex(ValueError, "rail"):
            judged({"v(xdut.vbn1)": lambda time: np.zeros_like(time)})


def dipped(value, windows):
    """Settled, with a dip of the given fraction of value inside each (begin, end, fraction)."""
    base = steady(value)

    def function(time):
        values = base(time)
        for begin, end, fraction in windows:
            values[window(time, begin, end)] -= fraction * value
        return values
    return function


class Excursions(unittest.TestCase):
    """CLK is high, phase 1, from 13 to 14 us; phase 2 runs from 14 to 15 us."""

    def test_kick_inside_phase_one(self):
        wakes = judged({"v(xdut.vcm)": dipped(VCM, [(13.1e-6, 13.5e-6, 0.03)])})
        self.assertAlmostEqual(wakes[0].excursion["v(xdut.vcm)"], 0.03, delta=1e-4)
        self.assertLess(wakes[0].excursion_phase_two["v(xdut.vcm)"], 1e-6)
        self.assertLess(wakes[0].ripple["v(xdut.vcm)"], 1e-6)
        self.assertLess(wakes[1].excursion["v(xdut.vcm)"], 1e-6)

    def test_kick_inside_phase_two(self):
        wakes = judged({"v(xdut.vcm)": dipped(VCM, [(14.1e-6, 14.5e-6, 0.03)])})
        self.assertLess(wakes[0].excursion["v(xdut.vcm)"], 1e-6)
        self.assertAlmostEqual(wakes[0].excursion_phase_two["v(xdut.vcm)"], 0.03, delta=1e-4)

    def test_worst_kick_in_either_order(self):
        for first, second in ((0.01, 0.03), (0.03, 0.01)):
            kicks = [(13.1e-6, 13.5e-6, first), (21.1e-6, 21.5e-6, second)]
            wakes = judged({"v(xdut.vcm)": dipped(VCM, kicks)})
            self.assertAlmostEqual(wakes[0].excursion["v(xdut.vcm)"], 0.03, delta=1e-4)


class Spread(unittest.TestCase):

    def lines(self):
        def top(time):
            values = steady(VCM)(time)
            cycle = np.floor((time - 1e-6) / PERIOD)
            return values + np.where(np.mod(cycle, 2) == 0, 0.5e-3, -0.5e-3)
        return {"v(xdut.vcm)": steady(VCM), "v(xdut.vtop)": top}

    def test_known_spread(self):
        lines = self.lines()
        wakes = judged(lines)
        value = settle.spread(table(lines), "v(xdut.vtop)", "v(xdut.vcm)", wakes[0].phase_one_ends)
        self.assertAlmostEqual(value, 1e-3, delta=1e-6)

    def test_missing_line(self):
        lines = self.lines()
        wakes = judged(lines)
        with self.assertRaisesRegex(ValueError, "no column"):
            settle.spread(table(lines), "v(xdut.vbn1)", "v(xdut.vcm)", wakes[0].phase_one_ends)

    def test_no_instants(self):
        with self.assertRaisesRegex(ValueError, "no instants"):
            settle.spread(table(self.lines()), "v(xdut.vtop)", "v(xdut.vcm)", [])


if __name__ == "__main__":
    unittest.main()
