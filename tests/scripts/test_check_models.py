#!/usr/bin/env python3
"""Model subset identity check tests"""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
SCRIPT = SOURCE / "scripts/check_models.py"
NETLIST = SOURCE / "tests/cases/netlist/sky130_fd_sc_hd__xnor2_1.coupled.spice"
CELL = "sky130_fd_sc_hd__xnor2_1"
SECTIONS = "tt tt_mm ss ss_mm ff ff_mm"

# Stand-in ngspice, first on PATH. It prints the measurement lines of every transient that the deck asks for,
# with values set by the corner and the seed, and the fault named in CHECK_MODELS_FAULT.
STAND_IN = r'''#!/usr/bin/env python3
# Stand-in ngspice, written by tests/scripts/test_check_models.py
import os
import re
import sys

deck = open(sys.argv[-1]).read()
library, section = re.search(r'^\.lib "([^"]+)" (\S+)$', deck, re.M).groups()
seed = re.search(r"^\.option seed=(\d+)$", deck, re.M)
count = int(re.search(r"^while k < (\d+)$", deck, re.M).group(1))
names = re.findall(r"^\s*echo fsig \$&k (\w+) ", deck, re.M)
fault = os.environ.get("CHECK_MODELS_FAULT", "")
kind = "subset" if "/subset/" in library else "full"
with open(os.environ["CHECK_MODELS_CALLS"], "a") as calls:
    threads = os.environ.get("OMP_NUM_THREADS")
    calls.write(f"{kind} {section} {seed.group(1) if seed else '-'} {threads} {sys.argv[1:]}\n")
if fault == "exit":
    sys.exit(1)
if fault != "no-load-time":
    print(f"Total elapsed time (seconds) = {7.1 if kind == 'full' else 0.2} ")
scale = 1 + 0.01 * len(section.split("_")[0])
if seed and fault != "seed-ignored":
    scale *= 1.0003
for k in range(count):
    values = {name: (index + 1) * (k + 1) * 1e-10 * scale for index, name in enumerate(names)}
    for name, value in values.items():
        if fault == "drop-charge" and name == "charge":
            continue
        if fault == f"differ-{kind}" and k == 1 and name == "first_mid":
            value *= 1 + 3e-7
        print(f"{name:<20}=  {value:.6e}")
    for name, value in values.items():
        if fault == "drop-charge" and name == "charge":
            continue
        print(f"fsig {k} {name} {value:.5E}")
if fault == "error-line" and kind == "subset":
    print("Error: measure  first_mid  (WHEN) : out of interval")
if fault == "unread-line":
    print("fsig 0 first_mid")
print("ngspice-45 done")
'''


def cells_toml(full, seed="1000"):
    corners = "".join(f"""
[[corner]]
name = "{name}"
section = "{section}"
mismatch = "{section}_mm"
vdd = {vdd}
temp = {temp}
""" for name, section, vdd, temp in (("tt_025C_1v80", "tt", 1.8, 25), ("ss_n40C_1v44", "ss", 1.44, -40),
                                     ("ff_100C_1v95", "ff", 1.95, 100)))
    return f'# Made-up twin table of tests/scripts/test_check_models.py\n[kit]\nmodels = "{full}"\n{corners}\n' \
           f'[montecarlo]\nseed = {seed}\nsamples = 3\n'


class CheckModelsTest(unittest.TestCase):
    def setUp(self):
        print(f"check-models: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        bin_folder = self.folder / "bin"
        bin_folder.mkdir()
        (bin_folder / "ngspice").write_text(STAND_IN)
        (bin_folder / "ngspice").chmod(0o755)
        self.calls = self.folder / "calls"
        self.env = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", CHECK_MODELS_CALLS=str(self.calls))
        self.env.pop("CHECK_MODELS_FAULT", None)

        # Write a full library and a subset of it, which the stand-in never reads
        self.full = self.folder / "kit/sky130.lib.spice"
        self.full.parent.mkdir()
        self.full.write_text("* made-up kit library\n")
        self.subset = self.folder / "subset/sky130.lib.spice"
        self.subset.parent.mkdir()
        self.subset.write_text(f"* Subset of {self.full} written by fsig models: sections {SECTIONS}, devices "
                               f"sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt\n.lib tt\n.endl tt\n")
        (self.folder / "cells.toml").write_text(cells_toml(self.full))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check(self, *extra, fault=None):
        env = dict(self.env, CHECK_MODELS_FAULT=fault) if fault else self.env
        arguments = [sys.executable, str(SCRIPT), "--cells", "cells.toml", "--subset", str(self.subset),
                     "--netlist", str(NETLIST), "--cell", CELL, "--run-root", "run", "--markdown", "report.md",
                     *extra]
        result = subprocess.run(arguments, cwd=self.folder, env=env, capture_output=True, text=True)
        print(result.stdout + result.stderr, end="", flush=True)
        return result

    def report(self):
        return (self.folder / "report.md").read_text()

    def test_identical_libraries_pass(self):
        result = self.check()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("check-models: 3 of 3 corners identical: PASS", result.stdout)

        # Run each corner four times, in its own folder, one thread each
        calls = sorted(self.calls.read_text().splitlines())
        self.assertEqual(len(calls), 12)
        for kind in ("full", "subset"):
            for section in ("tt", "ss", "ff"):
                self.assertIn(f"{kind} {section} - 1 ['-n', '-D', 'ngbehavior=hsa', '-b', 'deck.sp']", calls)
                self.assertIn(f"{kind} {section}_mm 1000 1 ['-n', '-D', 'ngbehavior=hsa', '-b', 'deck.sp']", calls)
        for corner in ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"):
            for run in ("full-nominal", "subset-nominal", "full-mismatch", "subset-mismatch"):
                self.assertTrue((self.folder / "run" / corner / run / "ngspice.log").is_file())
        deck = (self.folder / "run/ss_n40C_1v44/subset-mismatch/deck.sp").read_text()
        self.assertIn(f'.lib "{self.subset}" ss_mm\n.option seed=1000\n.temp -40\n', deck)
        self.assertIn("vVPWR VPWR 0 1.44\n", deck)
        self.assertIn("vB B 0 0\n", deck)
        self.assertIn("set num_threads=1\n", deck)

        # Give the load times and verdicts of every corner
        report = self.report()
        self.assertIn("## ss_n40C_1v44\n\n| Run | Section | Full load, s | Subset load, s | Identical |\n"
                      "|---|---|---|---|---|\n| nominal | ss | 7.10 | 0.20 | yes |\n"
                      "| mismatch | ss_mm | 7.10 | 0.20 | yes |\n\nMismatch differs from nominal: yes\n", report)
        self.assertIn("Verdict: PASS, 3 of 3 corners identical", report)

    def test_a_value_that_differs_in_either_library_fails(self):
        # Change the seventh digit, which only the measurement result line prints
        for kind in ("subset", "full"):
            with self.subTest(kind=kind):
                result = self.check(fault=f"differ-{kind}")
                self.assertEqual(result.returncode, 1)
                self.assertIn("check-models: FAIL: tt_025C_1v80 nominal: the subset differs from the full library, "
                              "line 20 differs", result.stderr)
                self.assertIn("first_mid           =  4.080001e-10", result.stderr)
                self.assertIn("first_mid           =  4.080000e-10", result.stderr)
                self.assertIn("check-models: 0 of 3 corners identical: FAIL", result.stdout)
                self.assertIn("| nominal | tt | 7.10 | 0.20 | no |", self.report())
                self.assertIn("Verdict: FAIL, 0 of 3 corners identical", self.report())

    def test_a_missing_measurement_fails(self):
        result = self.check(fault="drop-charge")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no charge of transient 0 in the ngspice log", result.stderr)
        self.assertIn("| nominal | tt |  |  | not run |", self.report())

    def test_a_mismatch_run_equal_to_the_nominal_run_fails(self):
        result = self.check(fault="seed-ignored")
        self.assertEqual(result.returncode, 1)
        for library in ("full", "subset"):
            self.assertIn(f"tt_025C_1v80 {library}: the mismatch run equals the nominal run, so the seed changed "
                          "nothing", result.stderr)
        self.assertIn("Mismatch differs from nominal: no", self.report())

    def test_an_ngspice_error_exit_or_garbled_log_fails(self):
        cases = {"error-line": "ngspice line 38: Error: measure  first_mid  (WHEN) : out of interval",
                 "exit": "exited with status 1",
                 "no-load-time": "no load time in the ngspice log",
                 "unread-line": "unreadable value line: fsig 0 first_mid"}
        for fault, message in cases.items():
            with self.subTest(fault=fault):
                result = self.check(fault=fault)
                self.assertEqual(result.returncode, 1)
                self.assertIn(message, result.stderr)

    def test_bad_inputs_fail_before_any_run(self):
        other = self.folder / "other.lib.spice"
        other.write_text("* other kit\n")
        header = f"written by fsig models: sections {SECTIONS}, devices x\n"
        cases = [
            ("not by fsig", "* some library\n", [], "not the header line of a subset written by fsig models"),
            ("other kit", f"* Subset of {other} {header}", [], f"is a subset of {other}, not of the full library"),
            ("no section", f"* Subset of {self.full} written by fsig models: sections tt tt_mm, devices x\n", [],
             "holds no section ss (corner ss_n40C_1v44)"),
            ("missing netlist", None, ["--netlist", "absent.spice"], "absent.spice does not exist"),
            ("wrong cell", None, ["--cell", "sky130_fd_sc_hd__nokit_1"],
             "must hold exactly the subcircuit sky130_fd_sc_hd__nokit_1"),
            ("no pin", None, ["--input", "C"], "C is not a port of sky130_fd_sc_hd__xnor2_1"),
            ("full as subset", None, ["--full", str(self.subset)], "is the full library"),
        ]
        original = self.subset.read_text()
        for name, text, extra, message in cases:
            with self.subTest(case=name):
                self.subset.write_text(text or original)
                result = self.check(*extra)
                self.assertEqual(result.returncode, 1)
                self.assertIn(message, result.stderr)
                self.assertFalse(self.calls.exists())
                self.assertFalse((self.folder / "report.md").exists())

    def test_a_garbled_twin_table_fails(self):
        cases = {"seed": (cells_toml(self.full, seed='"many"'), "[montecarlo] seed must be a positive whole number"),
                 "corner": ("[kit]\n[[corner]]\nname = \"tt\"\n[montecarlo]\nseed = 1\n",
                            "corner 1 needs name, section, mismatch, vdd and temp"),
                 "syntax": ("[kit\n", "cells.toml: "),
                 "kit": (cells_toml(self.folder / "nokit.lib.spice"), "cannot be found")}
        for name, (text, message) in cases.items():
            with self.subTest(case=name):
                (self.folder / "cells.toml").write_text(text)
                result = self.check()
                self.assertEqual(result.returncode, 1)
                self.assertIn(message, result.stderr)
                self.assertFalse(self.calls.exists())

    def test_no_ngspice_fails(self):
        env = dict(self.env, PATH=str(self.folder / "empty"))
        result = subprocess.run([sys.executable, str(SCRIPT), "--cells", "cells.toml", "--subset", str(self.subset),
                                 "--netlist", str(NETLIST), "--run-root", "run", "--jobs", "1"], cwd=self.folder,
                                env=env, capture_output=True, text=True)
        print(result.stdout + result.stderr, end="", flush=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("ngspice is not installed", result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=1)
