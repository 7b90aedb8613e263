#!/usr/bin/env python3
"""Policy shift check tests"""
import csv
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(SOURCE / "scripts"))
import check_shift  # noqa: E402

CASES = SOURCE / "tests/cases/report"


def worst_row(shift, related="A", quantity="cell_rise", library="hd"):
    return {"library": library, "cell": "made_up_nand2", "corner": "tt_025C_1v80", "first": "coupled",
            "second": "plain", "kind": "delay", "pin": "Y", "related_pin": related, "timing_sense": "negative_unate",
            "quantity": quantity, "statistic": "worst", "shift": shift, "unit": "ps", "percent": shift / 10,
            "slew_ns": 0.01, "load_pf": 0.001, "first_value": 100 + shift, "second_value": 100}


def write_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=check_shift.COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


class JudgeTest(unittest.TestCase):
    def setUp(self):
        print(f"check-shift: {self._testMethodName}", flush=True)

    def test_just_inside_and_just_past_the_share(self):
        self.assertEqual(check_shift.tolerance(100.0), 5.0)
        self.assertTrue(check_shift.judge(104.99, 100.0, 60.0).passed)
        self.assertTrue(check_shift.judge(95.01, 100.0, 60.0).passed)
        self.assertFalse(check_shift.judge(105.01, 100.0, 60.0).passed)
        self.assertFalse(check_shift.judge(94.99, 100.0, 60.0).passed)

    def test_just_inside_and_just_past_the_floor(self):
        self.assertEqual(check_shift.tolerance(10.0), 2.0)
        self.assertTrue(check_shift.judge(11.99, 10.0, 0.0).passed)
        self.assertFalse(check_shift.judge(12.01, 10.0, 0.0).passed)
        self.assertTrue(check_shift.judge(-11.99, -10.0, 0.0).passed)
        self.assertFalse(check_shift.judge(-7.99, -10.0, 0.0).passed)

    def test_a_factor_of_two_fails(self):
        for direct in (100.0, -100.0, 4.5):
            self.assertFalse(check_shift.judge(2 * direct, direct, 0.0).passed)
            self.assertFalse(check_shift.judge(direct / 2, direct, 0.0).passed)
            self.assertTrue(check_shift.judge(direct, direct, 0.0).passed)

    def test_a_swapped_edge_fails(self):
        verdict = check_shift.judge(60.0, 100.0, 60.0)
        self.assertFalse(verdict.passed)
        self.assertIn("misses", verdict.reason)

    def test_a_point_that_cannot_tell_a_swapped_edge_fails(self):
        verdict = check_shift.judge(100.0, 100.0, 104.0)
        self.assertFalse(verdict.passed)
        self.assertIn("swapped edge", verdict.reason)

    def test_a_shift_too_small_for_a_factor_of_two_fails(self):
        verdict = check_shift.judge(3.9, 3.9, -20.0)
        self.assertFalse(verdict.passed)
        self.assertIn("factor of 2", verdict.reason)
        self.assertTrue(check_shift.judge(4.1, 4.1, -20.0).passed)


class ReportTest(unittest.TestCase):
    def setUp(self):
        print(f"check-shift: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        self.csv = self.folder / "shifts.csv"

    def tearDown(self):
        shutil.rmtree(self.folder)

    def candidates(self, rows):
        write_csv(self.csv, rows)
        return check_shift.candidate_rows(check_shift.read_shift_csv(self.csv))

    def test_only_worst_delay_points_are_candidates(self):
        median = dict(worst_row(50.0), statistic="median", slew_ns="", load_pf="", first_value="",
                      second_value="")
        transition = dict(worst_row(80.0), kind="transition", quantity="rise_transition")
        found = self.candidates([median, transition, worst_row(9.0), worst_row(-7.0, "B")])
        self.assertEqual([[row["shift"] for row in rows] for rows in found.values()], [[9.0, -7.0]])

    def test_each_library_and_pair_gets_its_own_candidates(self):
        found = self.candidates([worst_row(9.0), worst_row(3.0, library="hdll"),
                                 dict(worst_row(5.0), first="grounded", second="coupled")])
        self.assertEqual(len(found), 3)

    def test_the_point_of_largest_margin_is_chosen_in_both_orders(self):
        # The larger shift loses when its other edge lies within the tolerance
        large_but_close = (worst_row(-9.0), -8.0)
        smaller_but_clear = (worst_row(7.0, "B"), 1.0)
        for candidates in ([large_but_close, smaller_but_clear], [smaller_but_clear, large_but_close]):
            self.assertEqual(check_shift.choose_point(candidates)[0]["shift"], 7.0)
        larger = (worst_row(-12.0), 0.0)
        for candidates in ([larger, smaller_but_clear], [smaller_but_clear, larger]):
            self.assertEqual(check_shift.choose_point(candidates)[0]["shift"], -12.0)
        with self.assertRaises(check_shift.CheckError):
            check_shift.choose_point([])

    def test_only_an_undecided_point_may_be_listed(self):
        passed = check_shift.judge(100.0, 100.0, 50.0)
        undecided = check_shift.judge(0.5, 0.0, 0.0)
        missed = check_shift.judge(160.0, 100.0, 50.0)
        self.assertEqual((passed.status, undecided.status, missed.status), ("pass", "undecided", "miss"))
        self.assertEqual(check_shift.settle(passed, False)[0], "pass")
        self.assertEqual(check_shift.settle(passed, True)[0], "fail")
        self.assertEqual(check_shift.settle(undecided, True)[0], "listed")
        self.assertEqual(check_shift.settle(undecided, False)[0], "fail")
        self.assertEqual(check_shift.settle(missed, True)[0], "fail")
        self.assertEqual(check_shift.settle(missed, False)[0], "fail")

    def test_pending_rows_are_read_by_key(self):
        pending = self.folder / "pending"
        pending.write_text("project:check:policy-shift/hd/reduced-coupled  too small\nproject:cell:buf_8  not built\n")
        self.assertEqual(check_shift.pending_rows(pending), {"project:check:policy-shift/hd/reduced-coupled"})
        self.assertEqual(check_shift.pending_key("hd", "reduced", "coupled"),
                         "project:check:policy-shift/hd/reduced-coupled")
        with self.assertRaises(check_shift.CheckError):
            check_shift.pending_rows(self.folder / "absent")

    def test_the_other_edge_is_read_at_the_grid_point(self):
        row = dict(worst_row(9.0), slew_ns=0.01, load_pf=0.001)
        path = CASES / "hd/coupled/made_up_nand2.tt_025C_1v80.lib"
        self.assertAlmostEqual(check_shift.table_value(path, "made_up_nand2", row, "cell_fall"), 50.0)
        self.assertAlmostEqual(check_shift.table_value(path, "made_up_nand2", dict(row, slew_ns=0.4, load_pf=0.01),
                                                       "cell_fall"), 120.0)
        self.assertAlmostEqual(check_shift.table_value(path, "made_up_nand2", dict(row, slew_ns=0.4, load_pf=0.01),
                                                       "cell_rise"), 260.0)
        with self.assertRaises(check_shift.CheckError):
            check_shift.table_value(path, "made_up_nand2", dict(row, slew_ns=0.0123), "cell_fall")

    def test_a_missing_csv_fails(self):
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_shift_csv(self.folder / "absent.csv")

    def test_a_garbled_csv_fails(self):
        write_csv(self.csv, [dict(worst_row(9.0), shift="nine")])
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_shift_csv(self.csv)
        write_csv(self.csv, [dict(worst_row(9.0), slew_ns="")])
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_shift_csv(self.csv)
        self.csv.write_text("library,cell\nhd,made_up_nand2\n")
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_shift_csv(self.csv)
        write_csv(self.csv, [worst_row(9.0)])
        self.csv.write_text(self.csv.read_text() + "hd,made_up_nand2,tt_025C_1v80\n")
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_shift_csv(self.csv)
        write_csv(self.csv, [])
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_shift_csv(self.csv)


class StimulusTest(unittest.TestCase):
    def setUp(self):
        print(f"check-shift: {self._testMethodName}", flush=True)

    def test_side_states_follow_the_sense(self):
        xnor = "(!A&!B) | (A&B)"
        self.assertEqual(check_shift.side_states(xnor, ["A", "B"], "B", "positive_unate"), [{"A": True}])
        self.assertEqual(check_shift.side_states(xnor, ["A", "B"], "A", "negative_unate"), [{"B": False}])
        self.assertEqual(check_shift.side_states("!(A&B)", ["A", "B"], "A", "negative_unate"), [{"B": True}])
        self.assertEqual(len(check_shift.side_states("!((A1|A2)&B1)", ["A1", "A2", "B1"], "B1", "negative_unate")),
                         3)
        with self.assertRaises(check_shift.CheckError):
            check_shift.side_states("!(A&B)", ["A", "B"], "A", "positive_unate")
        with self.assertRaises(check_shift.CheckError):
            check_shift.side_states(xnor, ["A", "B"], "A", "non_unate")

    def test_functions_take_the_precedence_of_opensta(self):
        evaluate = check_shift.parse_function("A ^ B & C")
        self.assertTrue(evaluate({"A": True, "B": False, "C": True}))
        self.assertFalse(evaluate({"A": True, "B": False, "C": False}))
        self.assertTrue(check_shift.parse_function("A' B + C")({"A": False, "B": True, "C": False}))
        for garbled in ("A &", "(A | B", "A # B"):
            with self.assertRaises(check_shift.CheckError):
                check_shift.parse_function(garbled)({"A": True, "B": True})

    def test_the_ramp_is_the_slew_over_the_threshold_span(self):
        path = CASES / "hd/coupled/made_up_nand2.tt_025C_1v80.lib"
        liberty = check_shift.read_cell_liberty(path, "made_up_nand2")
        self.assertEqual((liberty.inputs, liberty.output), (["A", "B"], "Y"))
        self.assertAlmostEqual(check_shift.ramp_time(liberty, 0.3, True, path), 0.5)
        self.assertAlmostEqual(check_shift.ramp_time(liberty, 1.5, False, path), 2.5)
        liberty.derate = 0.6
        with self.assertRaises(check_shift.CheckError):
            check_shift.ramp_time(liberty, 0.3, True, path)

    def test_a_garbled_liberty_fails(self):
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_cell_liberty(CASES / "hd/garbled/made_up_nand2.tt_025C_1v80.lib", "made_up_nand2")
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_cell_liberty(CASES / "hd/absent/made_up_nand2.tt_025C_1v80.lib", "made_up_nand2")


if __name__ == "__main__":
    unittest.main(verbosity=2)
