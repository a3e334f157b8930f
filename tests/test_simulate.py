import tempfile
import unittest
from pathlib import Path

import numpy as np

from flocdc import simulate, waveform
from flocdc.waveform import Table

BODY = """* title
.param cx=1.3p
.param dynpd=1
.temp 27
.param vdd=1.2 vcm=0.45
VDYN dyns 0 {dynpd*vddd}
.model ctrl d_cosim sim_args=["$ROOT/build/rtl/flocdc_ctrl.vvp"]
"""


class Body(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "conversion.sp"

    def tearDown(self):
        self.folder.cleanup()

    def test_deck(self):
        self.path.write_text(BODY)
        text, dropped = simulate.body(self.path, "/project")
        self.assertEqual(dropped, [".temp 27", ".param vdd=1.2 vcm=0.45"])
        deck = simulate.deck(text, "a title", ["h.spice", "n.spice"], {"cx": "1.0p", "dynpd": 0})
        self.assertEqual(deck.splitlines()[:5], ["* a title", '.include "h.spice"', '.include "n.spice"',
                                                 ".param cx=1.0p", ".param dynpd=0"])
        self.assertIn(".param vcm=0.45\n", deck)
        self.assertIn('"/project/build/rtl/flocdc_ctrl.vvp"', deck)
        self.assertNotIn("title\n.param", deck.split("\n", 1)[1])

    def test_parameter_missing_or_repeated(self):
        for text in (BODY.replace(".param dynpd=1\n", ""), BODY + ".param cx=1.0p\n"):
            with self.subTest(text=text):
                self.path.write_text(text)
                with self.assertRaises(simulate.RunError):
                    simulate.body(self.path, "/project")

    def test_no_body(self):
        with self.assertRaisesRegex(simulate.RunError, "no conversion deck"):
            simulate.body(self.path, "/project")

    def test_value_missing(self):
        self.path.write_text(BODY)
        text, _ = simulate.body(self.path, "/project")
        with self.assertRaisesRegex(simulate.RunError, "no value for dynpd"):
            simulate.deck(text, "title", [], {"cx": "1.0p"})


class Average(unittest.TestCase):

    def table(self, time, values):
        return Table("synthetic", ["time", "i(vdda)"], np.column_stack([time, values]))

    def test_ramp(self):
        # 0 to 10 uA over 10 us: 4 uA on average from 2 to 6 us
        table = self.table([0, 10e-6], [0, 10e-6])
        self.assertAlmostEqual(waveform.average(table, "i(vdda)", 2e-6, 6e-6), 4e-6, places=15)

    def test_step_inside(self):
        # 1 uA then 3 uA from 5 us: 2.5 uA on average from 4 to 8 us
        table = self.table([0, 5e-6, 5e-6, 10e-6], [1e-6, 1e-6, 3e-6, 3e-6])
        self.assertAlmostEqual(waveform.average(table, "i(vdda)", 4e-6, 8e-6), 2.5e-6, places=15)

    def test_window_outside(self):
        table = self.table([0, 10e-6], [1, 1])
        for start, stop in ((-1e-6, 5e-6), (5e-6, 11e-6), (5e-6, 5e-6), (6e-6, 5e-6)):
            with self.subTest(start=start, stop=stop):
                with self.assertRaises(ValueError):
                    waveform.average(table, "i(vdda)", start, stop)

    def test_rising_edges(self):
        time = np.array([0, 1, 1.1, 2, 2.1, 3, 3.1]) * 1e-6
        clock = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2])
        edges = waveform.rising_edges(time, clock, 1.2)
        np.testing.assert_allclose(edges, [1.05e-6, 3.05e-6])


if __name__ == "__main__":
    unittest.main()
