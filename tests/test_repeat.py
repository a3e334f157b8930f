import re
import unittest
from pathlib import Path

from tests.benchcase import CommandBench, conversions

NAMES = ["ramp2", "asleep20", "asleep200", "reset"]


class Repeat(CommandBench):

    script = "repeat.py"
    together = 4

    def test_figures(self):
        done = self.run_bench()
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        code = conversions()["1.3p/1"][1]
        self.assertEqual(lines[:5], [f"code_{name} = {code}" for name in NAMES] + ["repeat_spread_lsb = 0"])
        self.assertEqual([line.split(" = ")[0] for line in lines[5:]], [f"cpu_s_{name}" for name in NAMES])

    def test_each_code_checked(self):
        done = self.run_bench("wrong_code", FAKE_TARGET="asleep200")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("asleep200: the decoder gives", done.stderr)

    def test_decks(self):
        done = self.run_bench()
        self.assertEqual(done.returncode, 0, done.stderr)
        calls = {Path(call["cwd"]).name: call for call in self.calls()}
        self.assertEqual(sorted(calls), sorted(NAMES))
        expected = {
            "ramp2": {"tstart": "2.300u", "tstop": "272.300u"},
            "asleep20": {"tstart": "20.300u", "tstop": "290.300u"},
            "asleep200": {"tstart": "200.300u", "tstop": "470.300u"},
            "reset": {"tstart": "40.300u", "tabort": "170.300u", "trestart": "180.300u", "tstop": "450.300u"},
        }
        for name, values in expected.items():
            with self.subTest(name=name):
                call = calls[name]
                deck = (Path(call["cwd"]) / call["argv"][-1]).read_text()
                self.assertIn("\n.param cx=1.3p\n", deck)
                for key, value in values.items():
                    self.assertEqual(re.findall(rf"(?m)^\.param {key}=.*$", deck), [f".param {key}={value}"])

    def test_broken_run(self):
        done = self.run_bench("exit", FAKE_TARGET="reset")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("reset: ngspice exited with 1", done.stderr)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
