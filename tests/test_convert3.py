import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from flocdc import loop

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# Stands in for ngspice: logs its call and writes one conversion for the deck's Cx.
# FAKE_MODE picks a failure, FAKE_CONVERSIONS gives the bits and bus code for each Cx.
FAKE_NGSPICE = r'''#!{python}
import json, os, re, sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
mode = os.environ.get("FAKE_MODE", "ok")
record = Path(os.environ["FAKE_RECORD"])
busy = record.with_suffix(".busy")
if busy.exists():
    print("Error: two runs at once")
    sys.exit(3)
busy.touch()
with open(record, "a") as output:
    output.write(json.dumps({{"cwd": os.getcwd(), "argv": sys.argv[1:]}}) + "\n")

cx = re.findall(r"(?m)^\.param cx=(\S+)$", deck)[0]
bits, code = json.loads(os.environ["FAKE_CONVERSIONS"])[cx]
if mode == "wrong_code":
    code += 1
vddd = float(os.environ["SIGNOFF_VDDD"])
period, edge, delay, start = 2e-6, 2e-9, 20e-9, 4

cycles = start + len(bits) + 3
bitstream = [0] * cycles
bitstream[start:start + len(bits)] = bits
done = [0] * cycles
done[start + len(bits) - 1] = 1
loaded = [0] * start + [0] * (len(bits) - 1) + [code] * 4
if mode == "mid_level":
    bitstream[start + 7] = 0.5

rows = []
for cycle in range(cycles):
    base = cycle * period
    before = (bitstream[cycle - 1], done[cycle - 1], loaded[cycle - 1]) if cycle else (0, 0, 0)
    after = (bitstream[cycle], done[cycle], loaded[cycle])
    for offset, clock, levels in ((0, 0, before), (edge, 1, before), (delay, 1, before), (delay + edge, 1, after),
                                  (period / 2, 1, after), (period / 2 + edge, 0, after)):
        bus = [(levels[2] >> weight) & 1 for weight in range(12)]
        rows.append([base + offset, clock, levels[1], levels[0]] + bus)

names = ["time", "v(clk)", "v(done)", "v(bs)"] + [f"v(code{{index}})" for index in range(12)]
lines = [" " + " ".join(names)]
for row in rows:
    lines.append(" " + " ".join([f"{{row[0]:.8e}}"] + [f"{{value * vddd:.8e}}" for value in row[1:]]))

print("Circuit: " + deck.splitlines()[0])
if mode == "error_line":
    print("Error: no such vector v(code3)")
if mode not in ("no_table",) and not (mode == "no_table_1p3" and cx == "1.3p"):
    Path("conversion.txt").write_text("\n".join(lines) + "\n")
busy.unlink()
sys.exit(1 if mode == "exit" else 0)
'''


def conversions():
    table = {}
    for cx in ("1.0p", "1.3p", "1.6p"):
        mu = (float(cx[:-1]) - 0.9 + 0.15) / 1.2
        bits = loop.modulate(mu)
        first = second = 0
        for bit in bits:
            first += bit
            second += first
        table[cx] = [bits, (128 * second + 129) // 258]
    return table


class Convert3(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        base = Path(self.folder.name)

        # Project copy with the test body
        self.project = base / "project"
        (self.project / "benches").mkdir(parents=True)
        (self.project / "cells").mkdir()
        shutil.copy(ROOT / "benches" / "convert3.py", self.project / "benches")
        shutil.copytree(ROOT / "flocdc", self.project / "flocdc", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copy(CASES / "conversion_body.sp", self.project / "benches" / "conversion.sp")
        (self.project / "cells" / "flocdc.sp").write_text(".subckt flocdc VDDA VSSA\n.ends\n")

        # Signoff's files and the fake simulator
        self.header = base / "header.spice"
        self.header.write_text("* typ\n.temp 27\n.param vdd=1.2\n.param vddd=1.2\n")
        self.netlist = base / "cells.spice"
        self.netlist.write_text(".subckt phases VDDA VSSA\n.ends\n")
        self.work = base / "run"
        self.work.mkdir()
        self.record = base / "calls.jsonl"
        tools = base / "bin"
        tools.mkdir()
        fake = tools / "ngspice"
        fake.write_text(FAKE_NGSPICE.format(python=sys.executable))
        fake.chmod(0o755)

        self.environment = {
            "PATH": f"{tools}{os.pathsep}{os.environ.get('PATH', '/usr/bin:/bin')}",
            "HOME": str(base),
            "SIGNOFF_HEADER": str(self.header),
            "SIGNOFF_NETLIST": str(self.netlist),
            "SIGNOFF_DIR": str(self.work),
            "SIGNOFF_CORNER": "typ",
            "SIGNOFF_VDD": "1.2",
            "SIGNOFF_VDDD": "1.2",
            "OPENBLAS_NUM_THREADS": "1",
            "FAKE_RECORD": str(self.record),
            "FAKE_CONVERSIONS": json.dumps(conversions()),
        }

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, mode="ok", **changes):
        environment = dict(self.environment, FAKE_MODE=mode, **changes)
        environment = {name: value for name, value in environment.items() if value is not None}
        return subprocess.run([sys.executable, "benches/convert3.py"], cwd=self.project, env=environment,
                              capture_output=True, text=True, timeout=120)

    def calls(self):
        if not self.record.exists():
            return []
        return [json.loads(line) for line in self.record.read_text().splitlines()]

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
        calls = self.calls()
        self.assertEqual([Path(call["cwd"]).name for call in calls], ["cx_1p0", "cx_1p3", "cx_1p6"])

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
        self.assertEqual(len(self.calls()), 1)

    def test_stale_table(self):
        self.assertEqual(self.run_bench().returncode, 0)
        done = self.run_bench("no_table_1p3")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cx_1p3", done.stderr)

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

    def test_no_simulator(self):
        done = self.run_bench(PATH=str(Path(self.folder.name) / "nothing"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("ngspice is not on PATH", done.stderr)


if __name__ == "__main__":
    unittest.main()
