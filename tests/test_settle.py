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


class Held(unittest.TestCase):

    def lines(self, gate):
        return {"v(xdut.vcm)": steady(VCM), "v(xdut.xint1.xota.gpa)": steady(gate)}

    def test_gate_less_input(self):
        lines = self.lines(0.58)
        wakes = judged(lines)
        levels = settle.held_levels(table(lines), wakes[0].judged_at,
                                    {"gpa1": ("v(xdut.xint1.xota.gpa)", "v(xdut.vcm)")})
        self.assertAlmostEqual(levels["gpa1"], 0.58 - VCM, delta=1e-9)
        # judged 10 ns before the CLK rising edge at which RUN rises
        self.assertAlmostEqual(wakes[0].judged_at, 9e-6 - 10e-9, delta=3e-9)

    def test_missing_node(self):
        lines = self.lines(0.58)
        with self.assertRaisesRegex(ValueError, "no column"):
            settle.held_levels(table(lines), 9e-6, {"gpb1": ("v(xdut.xint1.xota.gpb)", "v(xdut.vcm)")})

    def test_nothing_to_read(self):
        with self.assertRaisesRegex(ValueError, "no held levels"):
            settle.held_levels(table(self.lines(0.58)), 9e-6, {})

    def test_largest_in_either_order(self):
        first = {"gpa1": 0.1200, "gpb1": 0.1210, "gpa2": 0.0900}
        second = {"gpa1": 0.1203, "gpb1": 0.1200, "gpa2": 0.0901}
        for one, other in ((first, second), (second, first)):
            name, size = settle.largest_difference(one, other)
            self.assertEqual(name, "gpb1")
            self.assertAlmostEqual(size, 1e-3, delta=1e-12)
        name, size = settle.largest_difference({"a": 0.0, "b": 0.5e-3}, {"a": 2e-3, "b": 0.0})
        self.assertEqual((name, round(size, 9)), ("a", 2e-3))

    def test_mismatched_or_garbled_levels(self):
        for first, second in (({"a": 0.1}, {"b": 0.1}), ({}, {}), ({"a": 0.1}, {"a": math.nan})):
            with self.subTest(first=first, second=second):
                with self.assertRaises(ValueError):
                    settle.largest_difference(first, second)


class Changes(unittest.TestCase):

    def lines(self, first, second):
        def drifting(rate):
            return lambda time: 0.5 + rate * time
        return {"v(a)": drifting(first), "v(b)": drifting(second)}

    def test_largest_in_either_order(self):
        # 10 and 30 V/s over 50 us: 0.5 and 1.5 mV
        for first, second, name in ((10.0, 30.0, "v(b)"), (30.0, 10.0, "v(a)")):
            lines = self.lines(first, second)
            found, size = settle.largest_change(table(lines), list(lines), 20e-6, 70e-6)
            self.assertEqual(found, name)
            self.assertAlmostEqual(size, 1.5e-3, delta=1e-9)

    def test_against_ground(self):
        lines = {"v(xdut.vcm)": steady(VCM), "v(xdut.xint1.xota.vgate)": steady(0.58)}
        levels = settle.held_levels(table(lines), 30e-6, {"vgate1": ("v(xdut.xint1.xota.vgate)", None)})
        self.assertAlmostEqual(levels["vgate1"], 0.58, delta=1e-9)

    def test_outside_or_missing(self):
        lines = self.lines(10.0, 30.0)
        with self.assertRaisesRegex(ValueError, "does not cover"):
            settle.largest_change(table(lines), list(lines), 20e-6, 2e-3)
        with self.assertRaisesRegex(ValueError, "no column"):
            settle.largest_change(table(lines), ["v(c)"], 20e-6, 70e-6)
        with self.assertRaisesRegex(ValueError, "no nodes"):
            settle.largest_change(table(lines), [], 20e-6, 70e-6)

    def test_garbled_node(self):
        lines = {"v(a)": lambda time: np.where(time > 60e-6, np.nan, 0.5)}
        with self.assertRaisesRegex(ValueError, "not numbers"):
            settle.largest_change(table(lines), ["v(a)"], 20e-6, 70e-6)


if __name__ == "__main__":
    unittest.main()
