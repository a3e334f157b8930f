import tempfile
import unittest
from pathlib import Path

import numpy as np

from flocdc import loop, waveform

VDDD = 1.2
PERIOD = 2e-6
EDGE = 2e-9
DELAY = 20e-9
START = 5
CODE_NAMES = [f"v(code{index})" for index in range(12)]

# The ideal loop's bits at 1.3 pF, with the code 1877 (0b011101010101) on the bus
BITS = loop.modulate((1.3 - 0.9 + 0.15) / 1.2)
CODE = 1877
REVERSED_CODE = int(f"{CODE:012b}"[::-1], 2)


def levels(cycles, bits=BITS, code=CODE, start=START, done_cycle=None, stuck_low=False):
    """Per-cycle logic levels of DONE, BS and CODE, as the controller drives them."""
    done_cycle = start + len(bits) - 1 if done_cycle is None else done_cycle
    done = np.zeros(cycles)
    bitstream = np.zeros(cycles)
    bus = np.zeros((12, cycles))
    bitstream[start:start + len(bits)] = bits
    if not stuck_low:
        done[done_cycle] = 1
        for weight in range(12):
            bus[weight, done_cycle:] = (code >> weight) & 1
    return done, bitstream, bus


def synthetic(cycles=140, **options):
    """A table as wrdata writes it: CLK rises at each cycle start, logic moves DELAY later."""
    done, bitstream, bus = levels(cycles, **options)
    starts = np.arange(cycles) * PERIOD

    clock_times = np.concatenate([starts, starts + EDGE, starts + PERIOD / 2, starts + PERIOD / 2 + EDGE])
    clock_levels = np.concatenate([np.zeros(cycles), np.full(cycles, VDDD), np.full(cycles, VDDD), np.zeros(cycles)])
    order = np.argsort(clock_times)
    clock_times, clock_levels = clock_times[order], clock_levels[order]

    def logic(per_cycle):
        previous = np.concatenate([[0.0], per_cycle[:-1]])
        times = np.stack([starts + DELAY, starts + DELAY + EDGE], axis=1).ravel()
        values = np.stack([previous, per_cycle], axis=1).ravel() * VDDD
        return times, values

    signals = [(clock_times, clock_levels), logic(done), logic(bitstream)] + [logic(row) for row in bus]
    time = np.unique(np.concatenate([times for times, _ in signals] + [[cycles * PERIOD]]))
    columns = [time] + [np.interp(time, times, values) for times, values in signals]
    names = ["time", "v(clk)", "v(done)", "v(bs)"] + CODE_NAMES
    return waveform.Table("synthetic", names, np.stack(columns, axis=1))


def write(table, path):
    lines = [" " + "".join(f"{name:<16}" for name in table.names)]
    for row in table.values:
        lines.append(" " + "".join(f"{value:.8e}  " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def set_level(table, name, instant, volts):
    """Hold a net at volts for 100 ns around an instant."""
    column = table.names.index(name)
    extra = [instant - 50e-9, instant + 50e-9]
    time = np.unique(np.concatenate([table.time, extra]))
    values = np.stack([np.interp(time, table.time, table.values[:, index]) for index in range(len(table.names))], axis=1)
    inside = (time >= extra[0]) & (time <= extra[1])
    values[inside, column] = volts
    return waveform.Table(table.path, table.names, values)


class KnownConversion(unittest.TestCase):

    def test_bits_and_code(self):
        conversion = waveform.extract_conversion(synthetic(), VDDD)
        self.assertEqual(conversion.bits, BITS)
        self.assertEqual(conversion.code, CODE)
        self.assertAlmostEqual(conversion.first_edge, START * PERIOD + PERIOD / 2 + EDGE / 2, delta=1e-12)
        self.assertAlmostEqual(conversion.done_edge, (START + 127) * PERIOD + PERIOD / 2 + EDGE / 2, delta=1e-12)

    def test_through_a_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "conversion.txt"
            write(synthetic(), path)
            conversion = waveform.read_conversion(path, VDDD)
        self.assertEqual(conversion.bits, BITS)
        self.assertEqual(conversion.code, CODE)

    def test_only_the_first_conversion(self):
        table = synthetic(cycles=300)
        later = synthetic(cycles=300, bits=[1] * 128, code=4095, start=150)
        values = table.values.copy()
        bitstream, done = table.names.index("v(bs)"), table.names.index("v(done)")
        values[:, bitstream] = np.maximum(values[:, bitstream], np.interp(table.time, later.time, later.values[:, bitstream]))
        values[:, done] = np.maximum(values[:, done], np.interp(table.time, later.time, later.values[:, done]))
        conversion = waveform.extract_conversion(waveform.Table("two", table.names, values), VDDD)
        self.assertEqual(conversion.bits, BITS)
        self.assertEqual(conversion.code, CODE)

    def test_swapped_code_bus(self):
        self.assertNotEqual(REVERSED_CODE, CODE)
        table = synthetic()
        self.assertEqual(waveform.extract_conversion(table, VDDD).code, CODE)
        swapped = waveform.extract_conversion(table, VDDD, bus=CODE_NAMES[::-1])
        self.assertEqual(swapped.code, REVERSED_CODE)

    def test_sampling_edge_one_cycle_off(self):
        self.assertNotEqual(BITS[1:] + [0], BITS)
        self.assertNotEqual([0] + BITS[:-1], BITS)
        late = waveform.extract_conversion(synthetic(done_cycle=START + 128), VDDD)
        early = waveform.extract_conversion(synthetic(done_cycle=START + 126), VDDD)
        self.assertEqual(late.bits, BITS[1:] + [0])
        self.assertEqual(early.bits, [0] + BITS[:-1])

    def test_scales_with_vddd(self):
        table = synthetic()
        lower = waveform.Table("lower", table.names, np.column_stack([table.time, table.values[:, 1:] * 0.9]))
        self.assertEqual(waveform.extract_conversion(lower, 1.08).bits, BITS)

        # Highs of 1.2 V sit below 0.8 of 1.6 V
        with self.assertRaises(ValueError):
            waveform.extract_conversion(table, 1.6)


class FallingEdges(unittest.TestCase):

    def test_interpolated_crossing(self):
        time = np.array([0.0, 1.0e-6, 1.002e-6, 2.0e-6])
        clock = np.array([1.2, 1.2, 0.0, 0.0])
        edges = waveform.falling_edges(time, clock, 1.2)
        self.assertEqual(edges.size, 1)
        self.assertAlmostEqual(edges[0], 1.001e-6, delta=1e-15)

    def test_rising_edges_ignored(self):
        time = np.array([0.0, 1.0e-6, 1.002e-6, 2.0e-6])
        clock = np.array([0.0, 0.0, 1.2, 1.2])
        self.assertEqual(waveform.falling_edges(time, clock, 1.2).size, 0)

    def test_ringing_is_one_edge(self):
        # Dips to 0.45 VDDD and back, then a real fall with a bounce to 0.55 VDDD
        time = np.arange(9) * 1e-7
        clock = np.array([1.2, 0.54, 1.2, 1.2, 0.5, 0.66, 0.1, 0.0, 0.0])
        edges = waveform.falling_edges(time, clock, 1.2)
        self.assertEqual(edges.size, 1)
        self.assertAlmostEqual(edges[0], 3e-7 + 0.6 / 0.7 * 1e-7, delta=1e-15)


class BadConversions(unittest.TestCase):

    def test_done_never_high(self):
        with self.assertRaisesRegex(ValueError, r"v\(done\) is never high"):
            waveform.extract_conversion(synthetic(stuck_low=True), VDDD)

    def test_too_few_edges(self):
        with self.assertRaisesRegex(ValueError, "needs 128 falling edges"):
            waveform.extract_conversion(synthetic(done_cycle=100), VDDD)

    def test_no_clock(self):
        table = synthetic()
        values = table.values.copy()
        values[:, 1] = 0.0
        with self.assertRaisesRegex(ValueError, "never falls"):
            waveform.extract_conversion(waveform.Table("flat", table.names, values), VDDD)

    def test_mid_level(self):
        base = synthetic()
        done_edge = (START + 127) * PERIOD + PERIOD / 2 + EDGE / 2
        cases = [
            ("v(bs)", (START + 40) * PERIOD + PERIOD / 2, 0.5 * VDDD),
            ("v(bs)", START * PERIOD + PERIOD / 2, 0.25 * VDDD),
            ("v(bs)", done_edge, 0.75 * VDDD),
            ("v(done)", done_edge, 0.6 * VDDD),
            ("v(done)", (START + 3) * PERIOD + PERIOD / 2, 0.3 * VDDD),
            ("v(code7)", done_edge, 0.5 * VDDD),
        ]
        for name, instant, volts in cases:
            with self.subTest(name=name, instant=instant):
                with self.assertRaisesRegex(ValueError, rf"{name.replace('(', '.').replace(')', '.')} is at .* between"):
                    waveform.extract_conversion(set_level(base, name, instant, volts), VDDD)

    def test_levels_outside_the_band_pass(self):
        base = synthetic()
        table = set_level(base, "v(bs)", (START + 40) * PERIOD + PERIOD / 2, 0.85 * VDDD if BITS[40] else 0.15 * VDDD)
        self.assertEqual(waveform.extract_conversion(table, VDDD).bits, BITS)

    def test_missing_column(self):
        table = synthetic()
        for name in ("v(clk)", "v(done)", "v(bs)", "v(code11)"):
            keep = [index for index, present in enumerate(table.names) if present != name]
            cut = waveform.Table("cut", [table.names[index] for index in keep], table.values[:, keep])
            with self.subTest(name=name):
                with self.assertRaisesRegex(ValueError, rf"no column {name.replace('(', '.').replace(')', '.')}"):
                    waveform.extract_conversion(cut, VDDD)

    def test_short_bus(self):
        with self.assertRaisesRegex(ValueError, "12 bits, 11 names"):
            waveform.extract_conversion(synthetic(), VDDD, bus=CODE_NAMES[:11])

    def test_bad_vddd(self):
        for vddd in (0.0, -1.2, float("nan")):
            with self.subTest(vddd=vddd):
                with self.assertRaises(ValueError):
                    waveform.extract_conversion(synthetic(), vddd)


class BadFiles(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "conversion.txt"

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        self.path.write_text(text)
        return waveform.read_table(self.path)

    def test_good_file(self):
        table = self.read(" time v(clk) v(bs)\n 0.0 0.0 1.2\n 1e-9 0.6 1.2\n")
        self.assertEqual(table.names, ["time", "v(clk)", "v(bs)"])
        np.testing.assert_allclose(table.column("V(CLK)"), [0.0, 0.6])
        np.testing.assert_allclose(table.time, [0.0, 1e-9])

    def test_missing_file(self):
        with self.assertRaisesRegex(FileNotFoundError, "no transient table"):
            waveform.read_table(self.path)

    def test_empty(self):
        for text in ("", "\n\n", " time v(clk)\n"):
            with self.subTest(text=text):
                with self.assertRaisesRegex(ValueError, "empty|no data rows"):
                    self.read(text)

    def test_non_numeric(self):
        for field in ("abc", "1.2.3", "nan", "inf", "1,2"):
            with self.subTest(field=field):
                with self.assertRaisesRegex(ValueError, "line 3: .* is not a finite number"):
                    self.read(f" time v(clk)\n 0 0\n 1e-9 {field}\n")

    def test_ragged(self):
        with self.assertRaisesRegex(ValueError, "line 3: 3 fields under 2 names"):
            self.read(" time v(clk)\n 0 0\n 1e-9 0 1\n")

    def test_no_header(self):
        with self.assertRaisesRegex(ValueError, "wr_vecnames"):
            self.read(" 0 0\n 1e-9 1\n")

    def test_repeated_scale(self):
        with self.assertRaisesRegex(ValueError, "repeats the column time"):
            self.read(" time v(clk) time v(bs)\n 0 0 0 0\n")

    def test_time_backwards(self):
        with self.assertRaisesRegex(ValueError, "line 4: time goes backwards"):
            self.read(" time v(clk)\n 0 0\n 2e-9 0\n 1e-9 0\n")

    def test_single_column(self):
        with self.assertRaisesRegex(ValueError, "at least one vector"):
            self.read(" time\n 0\n")


if __name__ == "__main__":
    unittest.main()
