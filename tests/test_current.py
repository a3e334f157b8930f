import unittest
from pathlib import Path

from tests.benchcase import CommandBench, conversions


class Current(CommandBench):

    script = "current.py"
    together = 2

    def test_figures(self):
        done = self.run_bench()
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        codes = conversions()
        self.assertEqual(lines[:6], [
            "idd_ua = 12.500",
            "idd_off_ua = 17.500",
            "pd_ratio = 0.7143",
            f"code_on = {codes['1.3p/1'][1]}",
            f"code_off = {codes['1.3p/0'][1]}",
            "dynpd_code_delta_lsb = 2",
        ])
        self.assertEqual([line.split(" = ")[0] for line in lines[6:]], ["cpu_s_on", "cpu_s_off"])

    def test_decks(self):
        done = self.run_bench()
        self.assertEqual(done.returncode, 0, done.stderr)
        calls = sorted(self.calls(), key=lambda call: call["cwd"])
        self.assertEqual([Path(call["cwd"]).name for call in calls], ["dynpd_off", "dynpd_on"])
        for call, level in zip(calls, ("0", "1")):
            deck = (Path(call["cwd"]) / call["argv"][-1]).read_text()
            self.assertIn(f"\n.param dynpd={level}\n", deck)
            self.assertIn("\n.param cx=1.3p\n", deck)

    def test_each_code_checked(self):
        for target in ("dynpd_on", "dynpd_off"):
            with self.subTest(target=target):
                done = self.run_bench("wrong_code", FAKE_TARGET=target)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn(f"{target}: the decoder gives", done.stderr)
                self.assertEqual(done.stdout, "")

    def test_broken_runs(self):
        for mode, reason in (("no_table", "dynpd_off: ngspice wrote no conversion.txt"),
                             ("garbled", r"dynpd_off: .*fields under 18 names"),
                             ("exit", "dynpd_off: ngspice exited with 1"),
                             ("error_line", "dynpd_off: ngspice reported an error")):
            with self.subTest(mode=mode):
                done = self.run_bench(mode, FAKE_TARGET="dynpd_off")
                self.assertNotEqual(done.returncode, 0)
                self.assertRegex(done.stderr, reason)
                self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
