import itertools
import unittest

from flocdc import linearity

# Ideal line of 2048 LSB from 1.0 to 1.6 pF through code 853 at 1.0 pF
CAPS = [1.0, 1.15, 1.3, 1.45, 1.6]
LINE = [853, 1365, 1877, 2389, 2901]


class EndpointErrors(unittest.TestCase):

    def test_sign(self):
        above = linearity.endpoint_errors([1.0, 1.3, 1.6], [853, 1880, 2901])
        below = linearity.endpoint_errors([1.0, 1.3, 1.6], [853, 1874, 2901])
        self.assertAlmostEqual(above[1], 3.0, places=9)
        self.assertAlmostEqual(below[1], -3.0, places=9)
        self.assertAlmostEqual(above[0], 0.0, places=9)
        self.assertAlmostEqual(above[2], 0.0, places=9)

    def test_given_order_kept(self):
        errors = linearity.endpoint_errors([1.6, 1.3, 1.0], [2901, 1880, 853])
        self.assertAlmostEqual(errors[0], 0.0, places=9)
        self.assertAlmostEqual(errors[1], 3.0, places=9)
        self.assertAlmostEqual(errors[2], 0.0, places=9)

    def test_line_through_the_extremes(self):
        # The end points are the lowest and highest capacitance, wherever they are in the list
        caps = [1.3, 1.6, 1.0]
        codes = [1880, 2905, 850]
        errors = linearity.endpoint_errors(caps, codes)
        line = 850 + (2905 - 850) * 0.5
        self.assertAlmostEqual(errors[0], 1880 - line, places=9)
        self.assertAlmostEqual(errors[1], 0.0, places=9)
        self.assertAlmostEqual(errors[2], 0.0, places=9)


class MidpointError(unittest.TestCase):

    def test_any_order(self):
        points = [(1.0, 853), (1.3, 1880), (1.6, 2901)]
        for order in itertools.permutations(points):
            with self.subTest(order=order):
                caps, codes = zip(*order)
                self.assertAlmostEqual(linearity.midpoint_error_lsb(caps, codes), 3.0, places=9)

    def test_both_signs(self):
        self.assertAlmostEqual(linearity.midpoint_error_lsb([1.0, 1.3, 1.6], [853, 1874, 2901]), 3.0, places=9)
        self.assertAlmostEqual(linearity.midpoint_error_lsb([1.0, 1.3, 1.6], [853, 1880, 2901]), 3.0, places=9)

    def test_middle_off_centre(self):
        # Line at 1.2 pF: 853 + 2048 / 3 = 1535.667, so 1540 is 4.333 LSB above it
        points = [(1.0, 853), (1.2, 1540), (1.6, 2901)]
        for order in itertools.permutations(points):
            with self.subTest(order=order):
                caps, codes = zip(*order)
                self.assertAlmostEqual(linearity.midpoint_error_lsb(caps, codes), 1540 - (853 + 2048 / 3), places=9)

    def test_offset_and_gain_removed(self):
        self.assertAlmostEqual(linearity.midpoint_error_lsb([1.0, 1.3, 1.6], [1000, 2100, 3200]), 0.0, places=9)

    def test_needs_three_points(self):
        with self.assertRaisesRegex(ValueError, "3 points"):
            linearity.midpoint_error_lsb(CAPS, LINE)
        with self.assertRaisesRegex(ValueError, "at least 3"):
            linearity.midpoint_error_lsb([1.0, 1.6], [853, 2901])


class SpanError(unittest.TestCase):

    def test_ideal(self):
        self.assertAlmostEqual(linearity.span_error_pct(853, 2901), 0.0, places=9)

    def test_doubled_span(self):
        self.assertAlmostEqual(linearity.span_error_pct(0, 4096), 100.0, places=9)
        self.assertAlmostEqual(linearity.span_error_pct(853, 853 + 4096), 100.0, places=9)

    def test_half_span(self):
        self.assertAlmostEqual(linearity.span_error_pct(853, 853 + 1024), 50.0, places=9)

    def test_small_error(self):
        # 2109 / 2048 - 1 = 61 / 2048
        self.assertAlmostEqual(linearity.span_error_pct(853, 853 + 2109), 2.978515625, places=9)
        self.assertAlmostEqual(linearity.span_error_pct(853, 853 + 1987), 2.978515625, places=9)

    def test_swapped_endpoints(self):
        self.assertAlmostEqual(linearity.span_error_pct(2901, 853), 200.0, places=9)

    def test_not_finite(self):
        for low, high in ((float("nan"), 2901), (853, float("inf"))):
            with self.subTest(low=low, high=high):
                with self.assertRaises(ValueError):
                    linearity.span_error_pct(low, high)


class Inl(unittest.TestCase):

    def inl(self, errors, order):
        caps = [CAPS[index] for index in order]
        codes = [LINE[index] + errors[index] for index in order]
        return linearity.inl_lsb(caps, codes)

    def test_worst_first_and_last(self):
        errors = [0, 1.5, -0.5, 4, 0]
        for order in ([3, 0, 1, 2, 4], [0, 1, 2, 4, 3], [4, 3, 2, 1, 0], list(range(5))):
            with self.subTest(order=order):
                self.assertAlmostEqual(self.inl(errors, order), 4.0, places=9)

    def test_negative_worst(self):
        for errors in ([0, 2, -3, 1, 0], [0, -3, 2, 1, 0], [0, 1, 2, -3, 0]):
            for order in ([2, 0, 1, 3, 4], [4, 1, 0, 3, 2]):
                with self.subTest(errors=errors, order=order):
                    self.assertAlmostEqual(self.inl(errors, order), 3.0, places=9)

    def test_unequal_signs(self):
        self.assertAlmostEqual(self.inl([0, 2, 0, -3, 0], range(5)), 3.0, places=9)
        self.assertAlmostEqual(self.inl([0, 3, 0, -2, 0], range(5)), 3.0, places=9)

    def test_straight_line(self):
        self.assertAlmostEqual(linearity.inl_lsb(CAPS, LINE), 0.0, places=9)


class BadPoints(unittest.TestCase):

    def test_rejected(self):
        cases = {
            "lengths": ([1.0, 1.3, 1.6], [853, 1877]),
            "repeated cap": ([1.0, 1.0, 1.6], [853, 853, 2901]),
            "nan": ([1.0, 1.3, 1.6], [853, float("nan"), 2901]),
            "two points": ([1.0, 1.6], [853, 2901]),
            "nested": ([[1.0, 1.3, 1.6]], [[853, 1877, 2901]]),
        }
        for name, (caps, codes) in cases.items():
            for function in (linearity.endpoint_errors, linearity.inl_lsb):
                with self.subTest(name, function=function.__name__):
                    with self.assertRaises(ValueError):
                        function(caps, codes)


if __name__ == "__main__":
    unittest.main()
