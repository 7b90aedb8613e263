#!/usr/bin/env python3
"""Signoff summary report tests"""
import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import signoff_report  # noqa: E402


def arcs_item(name, table, spice):
    return {"name": name, "status": "pass", "text": "", "table_ps": table, "ngspice_ps": spice}


def write_report(folder, items, figures=None, faults=None):
    faults = faults if faults is not None else {"status": "n/a", "items": []}
    report = {"name": "hd-coupled", "verdict": "SIGNOFF OPEN",
              "figures": figures if figures is not None else {"kit_median_error_tt_extracted_pct": 8.5},
              "checks": {"arcs": {"items": items}, "faults": faults}}
    Path(folder, "report.json").write_text(json.dumps(report))


def write_unwritten(folder, verdict="OPEN", status="open"):
    """A run in which every corner is left out, as signoff writes it"""
    run = {"status": status, "items": [{"name": "run", "status": "error"}]}
    report = {"name": "hd-coupled", "verdict": verdict, "figures": {},
              "checks": {"logic": run, "liberty": run, "arcs": run, "reference": run,
                         "faults": {"status": "n/a", "items": []}}}
    Path(folder, "report.json").write_text(json.dumps(report))


class SignoffReportTest(unittest.TestCase):
    def setUp(self):
        print(f"report: {self._testMethodName}", flush=True)
        self.folder = tempfile.mkdtemp()

    def test_worst_by_magnitude_in_both_orders(self):
        first = arcs_item("a", 103.0, 100.0)
        second = arcs_item("b", 96.0, 100.0)
        write_report(self.folder, [first, second])
        self.assertEqual(signoff_report.summarise(self.folder)["worst"], "b")
        write_report(self.folder, [second, first])
        self.assertEqual(signoff_report.summarise(self.folder)["worst"], "b")
        self.assertAlmostEqual(signoff_report.summarise(self.folder)["worst_pct"], -4.0)
        self.assertAlmostEqual(signoff_report.summarise(self.folder)["worst_ps"], -4.0)

    def test_a_run_with_no_written_corner_is_reported_only_when_signoff_left_it_open(self):
        write_unwritten(self.folder)
        summary = signoff_report.summarise(self.folder)
        self.assertEqual(summary["arcs"], 0)
        self.assertIsNone(summary["worst"])
        for verdict, status in (("FAIL", "open"), ("OPEN", "error"), ("PASS", "open")):
            write_unwritten(self.folder, verdict, status)
            with self.assertRaises(ValueError):
                signoff_report.summarise(self.folder)

    def test_a_written_run_without_its_median_or_its_arcs_fails(self):
        write_report(self.folder, [arcs_item("a", 100.0, 100.0)], figures={})
        with self.assertRaises(ValueError):
            signoff_report.summarise(self.folder)
        write_report(self.folder, [])
        with self.assertRaises(ValueError):
            signoff_report.summarise(self.folder)

    def test_faults_are_counted_and_a_missing_check_fails(self):
        caught = {"status": "fail", "items": [{"name": "a", "status": "pass"}, {"name": "b", "status": "fail"}]}
        write_report(self.folder, [arcs_item("a", 100.0, 100.0)], faults=caught)
        self.assertEqual(signoff_report.summarise(self.folder)["faults"], "1 of 2 caught")
        write_report(self.folder, [arcs_item("a", 100.0, 100.0)])
        self.assertEqual(signoff_report.summarise(self.folder)["faults"], "n/a")
        path = Path(self.folder, "report.json")
        report = json.loads(path.read_text())
        del report["checks"]["faults"]
        path.write_text(json.dumps(report))
        with self.assertRaises(ValueError):
            signoff_report.summarise(self.folder)

    def test_the_planted_faults_must_be_caught_once(self):
        script = Path(__file__).resolve().parents[2] / "scripts/signoff_report.py"
        caught = {"status": "pass", "items": [{"name": "a", "status": "pass"}, {"name": "b", "status": "pass"}]}
        missed = {"status": "fail", "items": [{"name": "a", "status": "pass"}, {"name": "b", "status": "fail"}]}
        folders = [tempfile.mkdtemp() for _ in range(2)]
        cases = [((caught, None), 2, 0), ((caught, caught), 2, 1), ((None, None), 2, 1), ((missed, None), 2, 1),
                 ((None, caught), 2, 0), ((caught, None), 3, 1)]
        for (first, second), expected, status in cases:
            write_report(folders[0], [arcs_item("a", 100.0, 100.0)], faults=first)
            write_report(folders[1], [arcs_item("a", 100.0, 100.0)], faults=second)
            result = subprocess.run([sys.executable, str(script), *folders, "--run", "test",
                                     "--faults", str(expected)], capture_output=True, text=True)
            self.assertEqual(result.returncode, status, (first, second, expected, result.stderr))

    def test_markdown_is_written_only_when_the_report_succeeds(self):
        script = Path(__file__).resolve().parents[2] / "scripts/signoff_report.py"
        output = Path(self.folder, "report", "signoff.md")
        caught = {"status": "pass", "items": [{"name": "a", "status": "pass"}]}
        write_report(self.folder, [arcs_item("a", 103.0, 100.0)], faults=caught)
        command = [sys.executable, str(script), "--run", "CI on commit 0000000", "--faults", "1",
                   "--markdown", str(output)]

        # Write the title, the column sentence, the table and the run
        result = subprocess.run([*command, self.folder], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = output.read_text().splitlines()
        self.assertEqual(lines[0], "# Sign-off of every library and policy")
        self.assertIn("verdict", lines[2])
        self.assertIn("| Run | Verdict | Kit median error | Arcs items | Worst arcs item | Planted faults |", lines)
        self.assertTrue(any(line.startswith("| hd-coupled | SIGNOFF OPEN | tt_extracted_pct 8.50% | 1 | +3.00%")
                            for line in lines), lines)
        self.assertEqual(lines[-1], "Made by CI on commit 0000000.")
        self.assertEqual(sorted(path.name for path in output.parent.iterdir()), ["signoff.md"])

        # Fail on a missing folder, a garbled report and a missed fault, and leave no table behind
        missing = str(Path(self.folder, "nokit-coupled"))
        garbled, missed = tempfile.mkdtemp(), tempfile.mkdtemp()
        for folder in (garbled, missed):
            self.addCleanup(shutil.rmtree, folder)
        Path(garbled, "report.json").write_text("{ not json")
        write_report(missed, [arcs_item("a", 100.0, 100.0)], faults={"status": "fail", "items": [
            {"name": "a", "status": "fail"}]})
        for folders, message in (([self.folder, missing], "report.json does not exist"),
                                 ([garbled], "is not JSON"), ([missed], "0 of 1 planted faults caught")):
            write_report(self.folder, [arcs_item("a", 103.0, 100.0)], faults=caught)
            self.assertEqual(subprocess.run([*command, self.folder], capture_output=True).returncode, 0)
            result = subprocess.run([*command, *folders], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0, folders)
            self.assertIn(message, result.stderr)
            self.assertNotIn("Traceback", result.stderr)
            self.assertEqual(list(output.parent.iterdir()), [], folders)

    def test_range_counts_from_its_nearest_end(self):
        self.assertEqual(signoff_report.arc_error(arcs_item("a", 100.5, [100.0, 101.0])), 0.0)
        self.assertAlmostEqual(signoff_report.arc_error(arcs_item("a", 102.0, [100.0, 101.0])), 100 / 101)

    def test_missing_report_fails(self):
        with self.assertRaises(FileNotFoundError):
            signoff_report.summarise(self.folder)

    def test_garbled_report_fails(self):
        Path(self.folder, "report.json").write_text("{ not json")
        with self.assertRaises(json.JSONDecodeError):
            signoff_report.summarise(self.folder)

    def test_missing_median_fails(self):
        write_report(self.folder, [arcs_item("a", 1.0, 1.0)], figures={})
        with self.assertRaises(ValueError):
            signoff_report.summarise(self.folder)

    def test_missing_values_fail(self):
        write_report(self.folder, [arcs_item("a", 1.0, [])])
        with self.assertRaises(ValueError):
            signoff_report.summarise(self.folder)
        write_report(self.folder, [])
        with self.assertRaises(ValueError):
            signoff_report.summarise(self.folder)


if __name__ == "__main__":
    unittest.main(verbosity=2)
