#!/usr/bin/env python3
"""Corner median tests"""
import json
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(SOURCE / "scripts"))
sys.path.insert(0, str(SOURCE / "flow"))
import corner_medians  # noqa: E402
import present_rows  # noqa: E402

CORE = {"xnor2_1", "inv_1", "nand2_1"}
XNOR, INV, BUF = "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_8"
TT = "tt_025C_1v80"


def corner(cells, library="hd", policy="coupled", name=TT):
    """One measured corner with the given cell medians, in the given order"""
    return {"library": library, "policy": policy, "corner": name, "kind": "extracted", "median": 5.0,
            "signed": 0.0, "cells": {cell: (median, median) for cell, median in cells}}


def present(*rows):
    """Present rows keyed as the script keys them"""
    return {(row.get("library", "hd"), row.get("policy", "coupled"), row.get("corner", TT), row.get("cell")):
            {"line": number, "reason": row["reason"], **row} for number, row in enumerate(rows, start=1)}


def judged(cells, rows=()):
    return corner_medians.judge_corner(corner(cells), 10.0, CORE, present(*rows))


class JudgeTest(unittest.TestCase):
    def setUp(self):
        print(f"corner-medians: {self._testMethodName}", flush=True)

    def test_a_core_cell_just_past_the_bound_leaves_the_corner_out_whole(self):
        for cells in ([(XNOR, 10.01), (INV, 3.0)], [(INV, 3.0), (XNOR, 10.01)]):
            self.assertTrue(judged(cells)[1])
            verdicts, failures = judged(cells, [{"reason": "xnor2_1 10.01% misses"}])
            self.assertEqual(failures, [])
            self.assertEqual(verdicts[INV], "left out with its corner")
            self.assertTrue(judged(cells, [{"reason": "xnor2_1 misses"}])[1], "the row must quote the median")
        verdicts, failures = judged([(XNOR, 9.99), (INV, 3.0)])
        self.assertEqual((verdicts[XNOR], failures), ("written", []))
        self.assertTrue(judged([(XNOR, 9.99), (INV, 3.0)], [{"reason": "xnor2_1 9.99%"}])[1])

    def test_a_cell_outside_the_core_just_past_the_bound_is_left_out_alone(self):
        row = {"cell": BUF, "reason": "kit median 10.01% misses"}
        for cells in ([(XNOR, 3.0), (BUF, 10.01)], [(BUF, 10.01), (XNOR, 3.0)]):
            self.assertTrue(judged(cells)[1])
            verdicts, failures = judged(cells, [row])
            self.assertEqual(failures, [])
            self.assertEqual((verdicts[BUF], verdicts[XNOR]), ("left out alone", "written"))
            self.assertTrue(judged(cells, [{"cell": BUF, "reason": "kit median 10.2% misses"}])[1])
        self.assertEqual(judged([(XNOR, 3.0), (BUF, 9.99)])[1], [])
        self.assertTrue(judged([(XNOR, 3.0), (BUF, 9.99)], [{"cell": BUF, "reason": "kit median 9.99%"}])[1])

    def test_a_cell_row_at_a_corner_that_is_out_whole_fails(self):
        rows = [{"reason": "inv_1 10.50%"}, {"cell": BUF, "reason": "kit median 12.00%"}]
        failures = judged([(INV, 10.5), (BUF, 12.0)], rows)[1]
        self.assertEqual(len(failures), 1)
        self.assertIn("remove it", failures[0])

    def test_the_plain_bound_applies_to_the_plain_kind(self):
        row = corner([(XNOR, 24.99)], policy="plain")
        self.assertEqual(corner_medians.judge_corner(row, 25.0, CORE, {})[1], [])
        row = corner([(XNOR, 25.01)], policy="plain")
        self.assertTrue(corner_medians.judge_corner(row, 25.0, CORE, {})[1])


class RowsTest(unittest.TestCase):
    def setUp(self):
        print(f"corner-medians: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        self.pending = self.folder / "pending"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_present_rows_of_corners_and_cells(self):
        self.pending.write_text(f"hd-coupled:liberty:ss_n40C_1v44/present  misses\n"
                                f"hdll-plain*:liberty:sky130_fd_sc_hdll__buf_8/ff_100C_1v95/present  misses\n"
                                "project:cell:buf_8  not built\n")
        rows = present_rows.read_present_rows(self.pending)
        self.assertEqual([(row["library"], row["policy"], row["cell"], row["corner"]) for row in rows],
                         [("hd", "coupled", None, "ss_n40C_1v44"),
                          ("hdll", "plain", "sky130_fd_sc_hdll__buf_8", "ff_100C_1v95")])

    def test_a_row_with_nothing_after_present_or_a_garbled_key_fails(self):
        for text in ("hd-coupled:liberty:ss_n40C_1v44/present\n", "hd-coupled:liberty:ss_n40C_1v44/present   \n",
                     "hd-banana:liberty:ss_n40C_1v44/present  misses\n",
                     "hd-coupled:liberty:sky130_fd_sc_hdll__buf_8/ss_n40C_1v44/present  misses\n",
                     "hd-coupled:liberty:tt/present  a\nhd-coupled:liberty:tt/present  b\n"):
            self.pending.write_text(text)
            with self.assertRaises(present_rows.RowError, msg=text):
                present_rows.read_present_rows(self.pending)
        with self.assertRaises(present_rows.RowError):
            present_rows.read_present_rows(self.folder / "missing")

    def test_flow_cells_refuses_an_empty_row_and_a_core_cell_alone(self):
        shutil.copy(SOURCE / "cells.toml", self.folder / "cells.toml")
        (self.folder / "flow").mkdir()
        shutil.copy(SOURCE / "flow" / "timed_path.toml", self.folder / "flow" / "timed_path.toml")
        cases = {"hd-coupled:liberty:tt_025C_1v80/present\n": "gives no reason",
                 f"hd-coupled:liberty:{INV}/tt_025C_1v80/present  kit median 10.01%\n": "core cell",
                 f"hd-coupled:liberty:{BUF}/tt_025C_1v80/present  kit median 10.01%\n": None}
        for text, message in cases.items():
            self.pending.write_text(text)
            result = subprocess.run([sys.executable, str(SOURCE / "flow" / "cells.py"), str(self.folder / "cells.toml"),
                                     str(self.pending)], capture_output=True, text=True)
            if message is None:
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertIn(f"LEFT_OUT_CELLS := hd/coupled/tt_025C_1v80/{BUF}", result.stdout)
            else:
                self.assertNotEqual(result.returncode, 0, text)
                self.assertIn(message, result.stderr)


class RunTest(unittest.TestCase):
    def setUp(self):
        print(f"corner-medians: {self._testMethodName}", flush=True)
        self.root = Path(tempfile.mkdtemp())
        self.folder = self.root / "hd-coupled-corners"
        (self.folder / "models").mkdir(parents=True)
        self.samples = {"ci": {"hd": [XNOR, INV]}, "full": {"hd": [XNOR, INV]}}
        self.write_config([TT])
        self.write_report({f"kit_median_error_{TT}_extracted_pct": 20.0})
        self.write_csv(TT, [(XNOR, 80.0), (XNOR, 90.0), (INV, 130.0)])

    def tearDown(self):
        shutil.rmtree(self.root)

    def write_config(self, corners):
        text = "".join(f'[[corner]]\nname = "{name}"\nlib = ["x.lib"]\n' for name in corners)
        (self.root / "hd-coupled-corners.toml").write_text(text)

    def write_report(self, figures, verdict="FAIL", checks=None):
        checks = checks if checks is not None else {"reference": {"status": "fail"}}
        (self.folder / "report.json").write_text(json.dumps({"verdict": verdict, "figures": figures,
                                                             "checks": checks}))

    def write_csv(self, name, rows):
        lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
        lines += [f"{cell},A-Y,combinational,cell_rise,0 0,{own},100" for cell, own in rows]
        (self.folder / "models" / f"reference.{name}.csv").write_text("\n".join(lines) + "\n")

    def read(self):
        return corner_medians.read_run(self.folder, self.root, self.samples)

    def test_a_run_gives_each_cell_its_median(self):
        rows = self.read()
        self.assertEqual(len(rows), 1)
        self.assertEqual(rows[0]["cells"][XNOR], (15.0, -15.0))
        self.assertEqual(rows[0]["cells"][INV], (30.0, 30.0))
        self.assertAlmostEqual(rows[0]["signed"], -10.0)

    def test_the_medians_do_not_depend_on_order(self):
        self.write_csv(TT, [(INV, 130.0), (XNOR, 90.0), (XNOR, 80.0)])
        self.assertEqual(self.read()[0]["cells"][XNOR], (15.0, -15.0))

    def test_a_cell_with_no_rows_fails(self):
        self.write_csv(TT, [(XNOR, 80.0), (XNOR, 90.0), (XNOR, 130.0)])
        with self.assertRaisesRegex(corner_medians.MedianError, "no entry of sky130_fd_sc_hd__inv_1"):
            self.read()

    def test_a_corner_given_without_its_figure_fails(self):
        self.write_config([TT, "ss_n40C_1v44"])
        with self.assertRaisesRegex(corner_medians.MedianError, "no kit median figure for ss_n40C_1v44"):
            self.read()
        (self.root / "hd-coupled-corners.toml").unlink()
        with self.assertRaises(corner_medians.MedianError):
            self.read()

    def test_a_median_other_than_signoffs_fails(self):
        self.write_report({f"kit_median_error_{TT}_extracted_pct": 20.02})
        with self.assertRaisesRegex(corner_medians.MedianError, "signoff"):
            self.read()

    def test_a_missing_or_garbled_report_or_verdict_fails(self):
        self.write_report({f"kit_median_error_{TT}_extracted_pct": 20.0}, checks={"reference": {"status": "fail"},
                                                                               "logic": {"status": "fail"}})
        with self.assertRaisesRegex(corner_medians.MedianError, "logic"):
            self.read()
        self.write_report({f"kit_median_error_{TT}_extracted_pct": 20.0}, checks={})
        with self.assertRaises(corner_medians.MedianError):
            self.read()
        (self.folder / "report.json").write_text("{not json")
        with self.assertRaises(corner_medians.MedianError):
            self.read()
        (self.folder / "report.json").unlink()
        with self.assertRaises(corner_medians.MedianError):
            self.read()

    def write_signoff_report(self, statuses, verdict="FAIL"):
        """Signoff's own report layout with the given check statuses, where None drops the status"""
        report = json.loads((SOURCE / "tests/cases/corner/signoff_report.json").read_text())
        report["verdict"] = verdict
        for name, status in statuses.items():
            if status is None:
                del report["checks"][name]["status"]
            else:
                report["checks"][name]["status"] = status
        (self.folder / "report.json").write_text(json.dumps(report))

    def test_each_check_status_that_signoff_writes_is_read(self):
        self.write_signoff_report({})
        self.assertEqual(len(self.read()), 1)
        for status in ("pass", "open", "n/a"):
            with self.subTest(status=status):
                self.write_signoff_report({"logic": status})
                self.assertEqual(len(self.read()), 1)
        for status in ("fail", "error"):
            with self.subTest(status=status):
                self.write_signoff_report({"logic": status})
                message = rf"failed or could not run: logic \({status}\)"
                with self.assertRaisesRegex(corner_medians.MedianError, message):
                    self.read()
        for status, verdict in (("pass", "PASS"), ("open", "OPEN")):
            with self.subTest(reference=status):
                self.write_signoff_report({"reference": status}, verdict)
                self.assertEqual(len(self.read()), 1)
        for status in ("error", "n/a"):
            with self.subTest(reference=status):
                self.write_signoff_report({"reference": status})
                with self.assertRaisesRegex(corner_medians.MedianError, "the reference check did not run"):
                    self.read()

    def test_a_check_with_no_status_or_an_unknown_one_fails(self):
        cases = [({"spec": None}, "check spec has no status"),
                 ({"reference": None}, "check reference has no status"),
                 ({"logic": "skipped"}, "check logic has status 'skipped', which is none of"),
                 ({"logic": "PASS"}, "check logic has status 'PASS'"),
                 ({"lock": ""}, "check lock has status ''"),
                 ({"spec": 1}, "check spec has status 1")]
        for statuses, message in cases:
            with self.subTest(statuses=statuses):
                self.write_signoff_report(statuses)
                with self.assertRaisesRegex(corner_medians.MedianError, message):
                    self.read()
        self.write_report({f"kit_median_error_{TT}_extracted_pct": 20.0},
                          checks={"reference": {"status": "fail"}, "logic": "pass"})
        with self.assertRaisesRegex(corner_medians.MedianError, "check logic is 'pass', not a check entry"):
            self.read()
        self.write_report({f"kit_median_error_{TT}_extracted_pct": 20.0}, checks=["reference"])
        with self.assertRaisesRegex(corner_medians.MedianError, "checks is not a table of checks"):
            self.read()

    def test_a_missing_or_garbled_reference_table_fails(self):
        self.write_csv(TT, [(XNOR, "x")])
        with self.assertRaises(corner_medians.MedianError):
            self.read()
        (self.folder / "models" / f"reference.{TT}.csv").unlink()
        with self.assertRaises(corner_medians.MedianError):
            self.read()

    def run_script(self, pending, *options):
        (self.root / "pending").write_text(pending)
        return subprocess.run([sys.executable, str(SOURCE / "scripts" / "corner_medians.py"), str(self.folder),
                               "--pending", str(self.root / "pending"), "--config-dir", str(self.root),
                               "--cells", str(self.root / "cells.toml"), "--markdown", str(self.root / "table.md"),
                               "--run", "test", *options], capture_output=True, text=True)

    def test_rows_that_the_run_does_not_measure_name_their_run(self):
        (self.root / "cells.toml").write_text(
            '[[twin]]\nfunction = "xnor2"\nhd = "sky130_fd_sc_hd__xnor2_1"\nhdll = "sky130_fd_sc_hdll__xnor2_1"\n'
            '[[twin]]\nfunction = "inv"\nhd = "sky130_fd_sc_hd__inv_1"\nhdll = "sky130_fd_sc_hdll__inv_1"\n'
            '[mapping]\nbase = ["xnor2", "inv"]\n[ci]\ntwins = ["xnor2", "inv"]\n[full]\ntwins = ["xnor2", "inv"]\n')
        self.write_report({f"kit_median_error_{TT}_extracted_pct": 20.0})
        measured = f"hd-coupled:liberty:{TT}/present  xnor2_1 15.00% inv_1 30.00%\n"
        named = "hd-coupled:liberty:ss_n40C_1v44/present  misses (make corner-medians-full on commit abc1234)\n"
        result = self.run_script(measured + named)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("make corner-medians-full on commit abc1234 last measured it", result.stdout)
        result = self.run_script(measured + "hd-coupled:liberty:ss_n40C_1v44/present  misses\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("names no make corner-medians-full run", result.stdout)
        result = self.run_script(measured + named, "--every-row")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("is not measured by this run", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
