#!/usr/bin/env python3
"""Corner median tests"""
import json
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(SOURCE / "scripts"))
import corner_medians  # noqa: E402

BOUNDS = {"extracted": 10.0, "plain": 25.0}


def row(median, kind="extracted", library="hd", policy="coupled", corner="ss_n40C_1v44"):
    return {"library": library, "policy": policy, "corner": corner, "kind": kind, "median": median, "signed": 0.0}


class JudgeTest(unittest.TestCase):
    def setUp(self):
        print(f"corner-medians: {self._testMethodName}", flush=True)

    def test_a_written_corner_just_past_its_bound_fails(self):
        self.assertTrue(corner_medians.judge(row(9.99), BOUNDS, set())[0])
        self.assertFalse(corner_medians.judge(row(10.01), BOUNDS, set())[0])
        self.assertTrue(corner_medians.judge(row(24.99, "plain", policy="plain"), BOUNDS, set())[0])
        self.assertFalse(corner_medians.judge(row(25.01, "plain", policy="plain"), BOUNDS, set())[0])

    def test_a_left_out_corner_that_meets_its_bound_fails(self):
        left = {"hd/coupled/ss_n40C_1v44"}
        self.assertTrue(corner_medians.judge(row(10.01), BOUNDS, left)[0])
        self.assertFalse(corner_medians.judge(row(9.99), BOUNDS, left)[0])
        self.assertFalse(corner_medians.judge(row(10.01, library="hdll"), BOUNDS, left)[0])

    def test_pending_rows_name_the_left_out_corners(self):
        folder = Path(tempfile.mkdtemp())
        try:
            pending = folder / "pending"
            pending.write_text("hd-coupled:liberty:ss_n40C_1v44/present  misses\n"
                               "hdll-plain*:liberty:ff_100C_1v95/present  misses\n"
                               "project:cell:buf_8  not built\n")
            self.assertEqual(corner_medians.read_left_out(pending),
                             {"hd/coupled/ss_n40C_1v44", "hdll/plain/ff_100C_1v95"})
            with self.assertRaises(corner_medians.MedianError):
                corner_medians.read_left_out(folder / "missing")
        finally:
            shutil.rmtree(folder)


class RunTest(unittest.TestCase):
    def setUp(self):
        print(f"corner-medians: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp()) / "hd-coupled-corners"
        (self.folder / "models").mkdir(parents=True)
        self.write_report({"kit_median_error_ss_n40C_1v44_extracted_pct": 20.0})
        self.write_csv("ss_n40C_1v44", [(80.0, 100.0), (90.0, 100.0), (130.0, 100.0)])

    def tearDown(self):
        shutil.rmtree(self.folder.parent)

    def write_report(self, figures):
        (self.folder / "report.json").write_text(json.dumps({"verdict": "SIGNOFF FAIL", "figures": figures}))

    def write_csv(self, corner, pairs):
        lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
        lines += [f"c,A-Y,combinational,cell_rise,0 0,{own},{kit}" for own, kit in pairs]
        (self.folder / "models" / f"reference.{corner}.csv").write_text("\n".join(lines) + "\n")

    def test_a_run_gives_its_median_and_the_signed_median(self):
        rows = corner_medians.read_run(self.folder)
        self.assertEqual(len(rows), 1)
        self.assertEqual(rows[0]["median"], 20.0)
        self.assertAlmostEqual(rows[0]["signed"], -10.0)

    def test_the_signed_median_does_not_depend_on_order(self):
        self.write_csv("ss_n40C_1v44", [(130.0, 100.0), (80.0, 100.0), (90.0, 100.0)])
        self.assertAlmostEqual(corner_medians.read_run(self.folder)[0]["signed"], -10.0)

    def test_a_missing_or_garbled_report_fails(self):
        (self.folder / "report.json").unlink()
        with self.assertRaises(corner_medians.MedianError):
            corner_medians.read_run(self.folder)
        (self.folder / "report.json").write_text("{not json")
        with self.assertRaises(corner_medians.MedianError):
            corner_medians.read_run(self.folder)

    def test_a_report_without_a_median_fails(self):
        self.write_report({"other_figure": 1.0})
        with self.assertRaises(corner_medians.MedianError):
            corner_medians.read_run(self.folder)
        self.write_report({"kit_median_error_ss_n40C_1v44_extracted_pct": "n/a"})
        with self.assertRaises(corner_medians.MedianError):
            corner_medians.read_run(self.folder)

    def test_a_missing_or_garbled_reference_table_fails(self):
        self.write_csv("ss_n40C_1v44", [("x", 100.0)])
        with self.assertRaises(corner_medians.MedianError):
            corner_medians.read_run(self.folder)
        (self.folder / "models" / "reference.ss_n40C_1v44.csv").unlink()
        with self.assertRaises(corner_medians.MedianError):
            corner_medians.read_run(self.folder)


if __name__ == "__main__":
    unittest.main(verbosity=2)
