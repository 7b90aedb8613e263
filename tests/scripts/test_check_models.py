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
sys.path.insert(0, str(SOURCE / "scripts"))
import check_models  # noqa: E402
NETLIST = SOURCE / "tests/cases/netlist/sky130_fd_sc_hd__xnor2_1.coupled.spice"
CELL = "sky130_fd_sc_hd__xnor2_1"
CASES = SOURCE / "tests/cases"
# Netlists of several runs, laid out as build/netlists, with their run folder labels
LAYOUT = {"hd/coupled/sky130_fd_sc_hd__xnor2_1": CASES / "netlist/sky130_fd_sc_hd__xnor2_1.coupled.spice",
          "hd/plain/sky130_fd_sc_hd__xnor2_1": CASES / "netlist/sky130_fd_sc_hd__xnor2_1.plain.spice",
          "hd/coupled/sky130_fd_sc_hd__nand2_1": CASES / "models/identity/sky130_fd_sc_hd__nand2_1.spice",
          "hdll/coupled/sky130_fd_sc_hdll__xnor2_1": CASES / "netlist/sky130_fd_sc_hdll__xnor2_1.coupled.spice"}
SECTIONS = "tt tt_mm ss ss_mm ff ff_mm"

# Stand-in ngspice, first on PATH. It prints the measurement lines of every transient that the deck asks for,
# with values set by the corner and the seed, and the fault named in CHECK_MODELS_FAULT, in the run folders whose
# path holds one of the comma-separated texts of CHECK_MODELS_FAULT_IN.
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
if not any(place in os.getcwd() + "/" for place in os.environ.get("CHECK_MODELS_FAULT_IN", "/").split(",")):
    fault = ""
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

    def check(self, *extra, fault=None, fault_in=None, netlists=(NETLIST,), cells=(CELL,)):
        env = dict(self.env, CHECK_MODELS_FAULT=fault) if fault else self.env
        if fault_in:
            env = dict(env, CHECK_MODELS_FAULT_IN=fault_in)
        arguments = [sys.executable, str(SCRIPT), "--cells", "cells.toml", "--subset", str(self.subset),
                     "--run-root", "run", "--markdown", "report.md", *extra]
        arguments += [part for netlist in netlists for part in ("--netlist", str(netlist))]
        arguments += [part for cell in cells for part in ("--cell", cell)]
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
            ("not by fsig", "* some library\n", {}, "not the header line of a subset written by fsig models"),
            ("other kit", f"* Subset of {other} {header}", {}, f"is a subset of {other}, not of the full library"),
            ("no section", f"* Subset of {self.full} written by fsig models: sections tt tt_mm, devices x\n", {},
             "holds no section ss (corner ss_n40C_1v44)"),
            ("missing netlist", None, {"netlists": ["absent.spice"]}, "absent.spice does not exist"),
            ("wrong cell", None, {"cells": ["sky130_fd_sc_hd__nokit_1"]},
             "must hold exactly the subcircuit sky130_fd_sc_hd__nokit_1"),
            ("no pin", None, {"extra": ["--input", "C"]}, "C is not a port of sky130_fd_sc_hd__xnor2_1"),
            ("full as subset", None, {"extra": ["--full", str(self.subset)]}, "is the full library"),
        ]
        original = self.subset.read_text()
        for name, text, options, message in cases:
            with self.subTest(case=name):
                self.subset.write_text(text or original)
                options = dict(options)
                result = self.check(*options.pop("extra", []), **options)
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

    def several(self, labels=tuple(LAYOUT)):
        """Copies of the layout's netlists below netlists/, in the given order"""
        paths = []
        for label in labels:
            path = self.folder / "netlists" / f"{label}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(LAYOUT[label], path)
            paths.append(path)
        return paths

    def test_several_netlists_run_each_in_its_own_folder(self):
        result = self.check("--high", "*__nand2_1:B", netlists=self.several(), cells=())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("check-models: 4 netlists at 3 corners, 48 ngspice runs", result.stdout)
        self.assertIn("check-models: 4 of 4 netlists identical at 3 corners: PASS", result.stdout)
        self.assertIn("check-models: hd/plain/sky130_fd_sc_hd__xnor2_1 ss_n40C_1v44: full and subset identical",
                      result.stdout)

        # Run every netlist at every corner four times, in a folder named by its path below netlists/
        self.assertEqual(len(self.calls.read_text().splitlines()), 48)
        for label in LAYOUT:
            for corner in ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"):
                for run in ("full-nominal", "subset-nominal", "full-mismatch", "subset-mismatch"):
                    self.assertTrue((self.folder / "run" / label / corner / run / "ngspice.log").is_file())

        # Hold B of the NAND at the supply and of the XNOR at 0
        nand = (self.folder / "run/hd/coupled/sky130_fd_sc_hd__nand2_1/ss_n40C_1v44/full-nominal/deck.sp").read_text()
        self.assertIn("vB B 0 1.44\n", nand)
        self.assertIn("xdut A B VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand2_1\n", nand)
        xnor = (self.folder / "run/hdll/coupled/sky130_fd_sc_hdll__xnor2_1/tt_025C_1v80/subset-mismatch/deck.sp")
        self.assertIn("vB B 0 0\n", xnor.read_text())

        report = self.report()
        self.assertIn("| hd/plain/sky130_fd_sc_hd__xnor2_1 | ss_n40C_1v44 | mismatch | ss_mm | 7.10 | 0.20 | yes | "
                      "yes |", report)
        self.assertIn("Verdict: PASS, 4 of 4 netlists identical at 3 corners", report)

    def test_a_netlist_that_differs_is_named(self):
        # Plant the difference in the first, a middle or the last netlist, or in two given in the other order
        labels = list(LAYOUT)
        for planted in ([labels[0]], [labels[2]], [labels[-1]], [labels[3], labels[1]]):
            with self.subTest(planted=planted):
                shutil.rmtree(self.folder / "run", ignore_errors=True)
                result = self.check("--high", "*__nand2_1:B", netlists=self.several(), cells=(),
                                    fault="differ-subset", fault_in=",".join(f"/run/{label}/" for label in planted))
                self.assertEqual(result.returncode, 1)
                for label in planted:
                    self.assertIn(f"check-models: FAIL: {label} tt_025C_1v80 nominal: the subset differs from the "
                                  "full library, line 20 differs", result.stderr)
                named = [label for label in labels if label in planted]
                count = f"{len(named)} netlist{'s' if len(named) > 1 else ''}"
                self.assertIn(f"check-models: FAIL: {count} failed: {', '.join(named)}\n", result.stderr)
                passed = len(labels) - len(named)
                self.assertIn(f"check-models: {passed} of 4 netlists identical at 3 corners: FAIL", result.stdout)
                self.assertIn(f"Verdict: FAIL, {passed} of 4 netlists identical at 3 corners", self.report())
                for other in labels:
                    if other not in planted:
                        self.assertNotIn(f"FAIL: {other} ", result.stderr)

    def test_bad_netlist_lists_fail_before_any_run(self):
        netlists = self.several()
        twin = self.folder / "netlists/hd/coupled/sky130_fd_sc_hd__xnor2_1.sp"
        shutil.copy(netlists[0], twin)
        inverter = self.folder / "netlists/hd/coupled/sky130_fd_sc_hd__inv_1.spice"
        shutil.copy(CASES / "models/identity/sky130_fd_sc_hd__inv_1.spice", inverter)
        renamed = self.folder / "netlists/hd/coupled/sky130_fd_sc_hd__nor2_1.spice"
        shutil.copy(netlists[0], renamed)
        nand_b = ["--high", "*__nand2_1:B"]
        cases = [
            ("given twice", nand_b, netlists + [netlists[1]], (), f"the netlist {netlists[1]} is given twice"),
            ("one folder", nand_b, netlists + [twin], (), "share the run folder hd/coupled/sky130_fd_sc_hd__xnor2_1"),
            ("cell count", nand_b, netlists, (CELL, CELL), "--cell is given 2 times for 4 netlists"),
            ("held everywhere", ["--high", "B"], netlists[:2] + [inverter], (),
             f"{inverter}: B is not a port of sky130_fd_sc_hd__inv_1"),
            ("held nowhere", nand_b + ["--high", "*__nor3_1:B"], netlists, (),
             "--high *__nor3_1:B matches the cell of no netlist"),
            ("held input", ["--high", "*__nand2_1:A"], netlists, (),
             "the input A or output Y of sky130_fd_sc_hd__nand2_1 is also held"),
            ("garbled hold", ["--high", ":B"], netlists, (), "--high ':B' is neither PIN nor CELL:PIN"),
            ("empty hold", ["--high", "*__nand2_1:"], netlists, (), "is neither PIN nor CELL:PIN"),
            ("file not its cell", nand_b, netlists + [renamed], (),
             "must hold exactly the subcircuit sky130_fd_sc_hd__nor2_1"),
        ]
        for name, extra, paths, cells, message in cases:
            with self.subTest(case=name):
                result = self.check(*extra, netlists=paths, cells=cells)
                self.assertEqual(result.returncode, 1)
                self.assertIn(message, result.stderr)
                self.assertFalse(self.calls.exists())
                self.assertFalse((self.folder / "report.md").exists())

    def test_no_ngspice_fails(self):
        env = dict(self.env, PATH=str(self.folder / "empty"))
        result = subprocess.run([sys.executable, str(SCRIPT), "--cells", "cells.toml", "--subset", str(self.subset),
                                 "--netlist", str(NETLIST), "--cell", CELL, "--run-root", "run", "--jobs", "1"],
                                cwd=self.folder,
                                env=env, capture_output=True, text=True)
        print(result.stdout + result.stderr, end="", flush=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("ngspice is not installed", result.stderr)


class LabelTest(unittest.TestCase):
    def setUp(self):
        print(f"check-models: {self._testMethodName}", flush=True)

    def test_labels_are_paths_below_the_common_folder(self):
        root = Path("/netlists")
        self.assertEqual(check_models.netlist_labels([root / "hd/coupled/x.spice"]), [""])
        self.assertEqual(check_models.netlist_labels([root / "hd/coupled/x.spice", root / "hdll/plain/y.spice"]),
                         ["hd/coupled/x", "hdll/plain/y"])
        self.assertEqual(check_models.netlist_labels([root / "hd/x.spice", root / "hd/y.spice"]), ["x", "y"])
        with self.assertRaisesRegex(check_models.CheckError, "share the run folder x"):
            check_models.netlist_labels([root / "hd/x.spice", root / "hd/x.sp"])

    def test_holds_are_a_pin_or_a_cell_pattern_and_a_pin(self):
        self.assertEqual(check_models.read_holds(["B", "*__nand2_1:B", "sky130_fd_sc_hd__a21o_1:A2"]),
                         [(None, "B"), ("*__nand2_1", "B"), ("sky130_fd_sc_hd__a21o_1", "A2")])
        for spec in ("", ":B", "x:", ":"):
            with self.subTest(spec=spec), self.assertRaises(check_models.CheckError):
                check_models.read_holds([spec])


if __name__ == "__main__":
    unittest.main(verbosity=1)
