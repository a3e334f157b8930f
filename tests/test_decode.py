import unittest
from fractions import Fraction
from math import floor
from pathlib import Path

from flocdc import decode, loop

CASES = Path(__file__).parent / "cases"


def hand_cases():
    cases = []
    for line in (CASES / "bitstreams.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, code, bits = line.split()
            cases.append((name, int(code), bits))
    return cases


def exact_code(total, numerator=64):
    return min(4095, floor(Fraction(numerator * total, 129) + Fraction(1, 2)))


def bits_for_sum(total):
    """Return a bitstream whose second accumulator ends at total."""
    bits = [0] * 128
    remaining = total
    for position in range(128):
        weight = 128 - position
        if weight <= remaining:
            bits[position] = 1
            remaining -= weight
    assert remaining == 0
    return bits


def accumulate(bits):
    first = second = 0
    for bit in bits:
        first += bit
        second += first
    return second


class HandCases(unittest.TestCase):

    def test_known_codes(self):
        cases = hand_cases()
        self.assertEqual(len(cases), 7)
        for name, code, bits in cases:
            with self.subTest(name):
                self.assertEqual(len(bits), 128)
                self.assertEqual(decode.code_from_bits(bits), code)
                self.assertEqual(decode.code_from_bits([int(bit) for bit in bits]), code)

    def test_doubled_scale_differs(self):
        # A decoder with 128 / 129 in place of 64 / 129 must miss every case off zero and full scale
        checked = 0
        for name, code, bits in hand_cases():
            if 0 < code < 4095:
                with self.subTest(name):
                    self.assertNotEqual(exact_code(accumulate(map(int, bits)), numerator=128), code)
                checked += 1
        self.assertEqual(checked, 4)

    def test_bit_order(self):
        # Reversing the stream moves the weight from the first bits to the last
        bits = "1" * 32 + "0" * 96
        self.assertEqual(decode.code_from_bits(bits), 1786)
        self.assertNotEqual(decode.code_from_bits(bits[::-1]), 1786)


class Arithmetic(unittest.TestCase):

    def test_every_sum(self):
        for total in range(0, 8257):
            bits = bits_for_sum(total)
            self.assertEqual(accumulate(bits), total)
            self.assertEqual(decode.code_from_bits(bits), exact_code(total), f"S = {total}")

    def test_saturation(self):
        self.assertEqual(decode.code_from_bits(bits_for_sum(8254)), 4095)
        self.assertEqual(decode.code_from_bits(bits_for_sum(8255)), 4095)
        self.assertEqual(decode.code_from_bits([1] * 128), 4095)

    def test_controller_arithmetic(self):
        # The controller rounds without a divider, as (S + 1 - high - (low > high)) / 2
        for total in range(0, 8257):
            high, low = total >> 7, total & 127
            half = total + 1 - high - (1 if low > high else 0)
            code = 4095 if half >> 13 else (half >> 1) & 4095
            self.assertEqual(code, exact_code(total), f"S = {total}")


class IdealLoop(unittest.TestCase):

    def test_nominal_codes(self):
        # Tolerance 1 LSB, the quantization of a 128-cycle second-order conversion
        for cx, nominal in ((1.0, 853), (1.3, 1877), (1.6, 2901)):
            with self.subTest(cx=cx):
                mu = (cx - 0.9 + 0.15) / 1.2
                code = decode.code_from_bits(loop.modulate(mu))
                self.assertLessEqual(abs(code - nominal), 1)


class BadStreams(unittest.TestCase):

    def test_truncated(self):
        bits = "10" * 64
        for broken in (bits[:-1], bits[:127], bits + "0", "", [1] * 64):
            with self.subTest(length=len(broken)):
                with self.assertRaisesRegex(ValueError, r"has \d+ bits, a conversion has 128"):
                    decode.code_from_bits(broken)

    def test_garbled(self):
        bits = "10" * 64
        for broken in (bits[:5] + "2" + bits[6:], bits[:-1] + "x", " " + bits[1:], bits[:9] + "-" + bits[10:]):
            with self.subTest(broken=broken[:12]):
                with self.assertRaisesRegex(ValueError, "is not 0 or 1"):
                    decode.code_from_bits(broken)

    def test_garbled_sequence(self):
        for symbol in (2, -1, 0.5, 1.0, "1", None):
            with self.subTest(symbol=symbol):
                with self.assertRaisesRegex(ValueError, "is not 0 or 1"):
                    decode.code_from_bits([0] * 100 + [symbol] + [1] * 27)

    def test_not_a_sequence(self):
        with self.assertRaises(ValueError):
            decode.code_from_bits(1234)


if __name__ == "__main__":
    unittest.main()
