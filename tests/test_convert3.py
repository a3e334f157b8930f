import re
import unittest
from pathlib import Path

from tests.benchcase import CommandBench

class Convert3(CommandBench):

    script = "convert3.py"
    together = 3

    def test_figures(self):
        done = self.run_bench()
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertEqual(lines[:5], [
            "code_1p0 = 854",
            "code_1p3 = 1877",
            "code_1p6 = 2901",
            "midpoint_error_lsb = 0.500",
            "span_error_pct = 0.049",
        ])
        self.assertEqual(len(lines), 8)
        for label, line in zip(("1p0", "1p3", "1p6"), lines[5:]):
            name, value = line.split(" = ")
            self.assertEqual(name, f"cpu_s_{label}")
            self.assertGreaterEqual(float(value), 0.0)

    def test_decks(self):
        done = self.run_bench()
        self.assertEqual(done.returncode, 0, done.stderr)
        calls = sorted(self.calls(), key=lambda call: call["cwd"])
        self.assertEqual([Path(call["cwd"]).name for call in calls], ["cx_1p0", "cx_1p3", "cx_1p6"])
        self.assertEqual(len({call["pid"] for call in calls}), 3)

        for call, cx in zip(calls, ("1.0p", "1.3p", "1.6p")):
            with self.subTest(cx=cx):
                self.assertEqual(call["argv"][0], "-b")
                self.assertEqual(Path(call["cwd"]).parent, self.work)
                deck = (Path(call["cwd"]) / call["argv"][-1]).read_text()
                lines = deck.splitlines()
                self.assertTrue(lines[0].startswith("*"))
                self.assertNotIn("convert3 tests", deck)
                self.assertEqual(lines[1:4], [f'.include "{self.header}"', f'.include "{self.netlist}"',
                                              f'.include "{self.project / "cells" / "flocdc.sp"}"'])
                self.assertEqual(re.findall(r"(?m)^\.param cx=.*$", deck), [f".param cx={cx}"])
                self.assertEqual(re.findall(r"(?m)^\.param dynpd=.*$", deck), [".param dynpd=1"])

                # Hand-run lines of the body give way to the header
                self.assertNotRegex(deck, r"(?m)^\.(lib|temp)\b")
                self.assertEqual(len(re.findall(r"(?m)^\.include", deck)), 3)
                self.assertNotRegex(deck, r"(?m)^\.param.*\bvddd?=")
                self.assertIn(".param vcm=0.45\n", deck)
                self.assertIn(f'simulation="{self.project}/build/rtl/flocdc_ctrl.vvp"', deck)
                self.assertIn("wrdata conversion.txt v(clk)", deck)
        self.assertIn("left out of the body", done.stderr)

    def test_missing_table(self):
        done = self.run_bench("no_table")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("wrote no conversion.txt", done.stderr)
        self.assertEqual(done.stdout, "")
        self.assertEqual(len(self.calls()), 3)

    def test_stale_table(self):
        self.assertEqual(self.run_bench().returncode, 0)
        done = self.run_bench("no_table", FAKE_TARGET="cx_1p3")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cx_1p3: ngspice wrote no conversion.txt", done.stderr)

    def test_one_point_fails(self):
        # every point is checked, not only the first
        for target in ("cx_1p0", "cx_1p3", "cx_1p6"):
            with self.subTest(target=target):
                done = self.run_bench("wrong_code", FAKE_TARGET=target)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn(f"{target}: the decoder gives", done.stderr)
                self.assertEqual(done.stdout, "")

    def test_garbled_table(self):
        done = self.run_bench("garbled", FAKE_TARGET="cx_1p6")
        self.assertNotEqual(done.returncode, 0)
        self.assertRegex(done.stderr, r"cx_1p6: .*conversion.txt, line \d+: \d+ fields under 18 names")

    def test_simulator_failures(self):
        for mode, reason in (("exit", "exited with 1"), ("error_line", "no such vector v.code3."),
                             ("wrong_code", "the decoder gives 854 but the controller's CODE is 855"),
                             ("mid_level", "v.bs. is at 0.600 V")):
            with self.subTest(mode=mode):
                done = self.run_bench(mode)
                self.assertNotEqual(done.returncode, 0)
                self.assertRegex(done.stderr, reason)
                self.assertEqual(done.stdout, "")

    def test_settings(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDD"):
            with self.subTest(name=name):
                done = self.run_bench(**{name: None})
                self.assertNotEqual(done.returncode, 0)
                self.assertIn(f"${name} is not set", done.stderr)
        self.netlist.write_text("")
        done = self.run_bench()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_NETLIST", done.stderr)
        self.assertEqual(self.calls(), [])

    def test_body_without_cx(self):
        body = self.project / "benches" / "conversion.sp"
        body.write_text(body.read_text().replace(".param cx=1.3p\n", ".param cx1=1.3p\n"))
        done = self.run_bench()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("exactly one line '.param cx=...'", done.stderr)

    def test_body_missing(self):
        (self.project / "benches" / "conversion.sp").unlink()
        done = self.run_bench()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no conversion deck", done.stderr)

    def test_controller_missing(self):
        (self.project / "build" / "rtl" / "flocdc_ctrl.vvp").unlink()
        done = self.run_bench()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no controller at", done.stderr)
        self.assertEqual(self.calls(), [])

    def test_controller_in_each_folder(self):
        done = self.run_bench()
        self.assertEqual(done.returncode, 0, done.stderr)
        for name in ("cx_1p0", "cx_1p3", "cx_1p6"):
            self.assertTrue((self.work / name / "flocdc_ctrl.vvp").is_file(), name)

    def test_no_simulator(self):
        done = self.run_bench(PATH=str(Path(self.folder.name) / "nothing"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("ngspice is not on PATH", done.stderr)


if __name__ == "__main__":
    unittest.main()
