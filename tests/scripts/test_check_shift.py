#!/usr/bin/env python3
"""Policy shift check tests"""
import argparse
import contextlib
import csv
import io
import json
import math
import os
import re
import shutil
import stat
import sys
import tempfile
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(SOURCE / "scripts"))
import check_shift  # noqa: E402

CASES = SOURCE / "tests/cases/report"
MONTECARLO = CASES / "cells_montecarlo.toml"


def worst_row(shift, related="A", quantity="cell_rise", library="hd"):
    return {"library": library, "cell": "made_up_nand2", "corner": "tt_025C_1v80", "first": "coupled",
            "second": "plain", "kind": "delay", "pin": "Y", "related_pin": related, "timing_sense": "negative_unate",
            "when": "", "quantity": quantity, "statistic": "worst", "shift": shift, "unit": "ps",
            "percent": shift / 10, "slew_ns": 0.01, "load_pf": 0.001, "first_value": 100 + shift,
            "second_value": 100}


def sigma_row(shift, quantity="cell_rise", sigma_type="late", slew=0.4, load=0.04, first="sigma_coupled",
              second="sigma_plain"):
    return dict(worst_row(shift, quantity=quantity), kind="sigma", sigma_type=sigma_type, first=first,
                second=second, slew_ns=slew, load_pf=load, first_value=30 + shift, second_value=30)


def o21ai_row(shift, when, kind="delay", sigma_type=""):
    """A worst point of B1 to Y of the made-up o21ai, whose three groups differ only in their when"""
    return dict(worst_row(shift), cell="made_up_o21ai", related_pin="B1", when=when, kind=kind,
                sigma_type=sigma_type, first="when_coupled", second="when_plain", slew_ns=0.4, load_pf=0.04)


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

    def test_a_csv_without_the_when_column_fails(self):
        columns = [name for name in check_shift.COLUMNS if name != "when"]
        with open(self.csv, "w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=columns, extrasaction="ignore")
            writer.writeheader()
            writer.writerow(worst_row(9.0))
        with self.assertRaisesRegex(check_shift.CheckError, "header"):
            check_shift.read_shift_csv(self.csv)
        self.assertEqual(check_shift.COLUMNS.index("when"), check_shift.COLUMNS.index("timing_sense") + 1)

    def test_the_when_is_read_and_a_garbled_one_fails(self):
        write_csv(self.csv, [worst_row(9.0), dict(worst_row(7.0), when="A1&!A2")])
        self.assertEqual([row["when"] for row in check_shift.read_shift_csv(self.csv)], ["", "A1&!A2"])
        for garbled in ("A1&", "A1 # A2", " "):
            write_csv(self.csv, [dict(worst_row(7.0), when=garbled)])
            with self.assertRaisesRegex(check_shift.CheckError, ":2: when"):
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
        self.assertEqual(check_shift.side_states("!((A1|A2)&B1)", ["A1", "A2", "B1"], "B1", "negative_unate",
                                                 "A1&!A2"), [{"A1": True, "A2": False}])
        self.assertEqual(len(check_shift.side_states("!((A1|A2)&B1)", ["A1", "A2", "B1"], "B1", "negative_unate",
                                                     "A1")), 2)
        with self.assertRaises(check_shift.CheckError):
            check_shift.side_states("!(A&B)", ["A", "B"], "A", "positive_unate")
        with self.assertRaises(check_shift.CheckError):
            check_shift.side_states(xnor, ["A", "B"], "A", "non_unate")

    def test_a_when_that_no_side_state_meets_fails(self):
        function, inputs = "!((A1|A2)&B1)", ["A1", "A2", "B1"]
        with self.assertRaisesRegex(check_shift.CheckError, "meets when"):
            check_shift.side_states(function, inputs, "B1", "negative_unate", "!A1&!A2")
        with self.assertRaisesRegex(check_shift.CheckError, "no side input"):
            check_shift.side_states(function, inputs, "B1", "negative_unate", "B1&A1")
        with self.assertRaises(check_shift.CheckError):
            check_shift.side_states(function, inputs, "B1", "negative_unate", "A1 &")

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


def expansion(mean, std, skewness, z):
    """The Cornish-Fisher expansion that the lognormal replaced"""
    return mean + std * (z + (z * z - 1) * skewness / 6)


def plain_lognormal(mean, std, skewness, z):
    """The three-parameter lognormal quantile as defined, tau + beta exp(sigma z), for a positive skewness"""
    a = (1 + skewness ** 2 / 2 + skewness * math.sqrt(1 + skewness ** 2 / 4)) ** (1 / 3)
    w = a + 1 / a - 1
    beta = std / math.sqrt(w * (w - 1))
    return mean - beta * math.sqrt(w) + beta * math.exp(math.sqrt(math.log(w)) * z)


class QuantileTest(unittest.TestCase):
    def setUp(self):
        print(f"check-shift: {self._testMethodName}", flush=True)

    def test_exponential_quantiles_give_the_expected_early_and_late(self):
        # Take the true quantiles of 96 + 4 Exp(1) ps at the normal tails of 3 sigma
        tail = math.erfc(3 / math.sqrt(2)) / 2
        true_early = (100 - (96 - 4 * math.log(1 - tail))) / 3
        true_late = (96 - 4 * math.log(tail) - 100) / 3
        self.assertAlmostEqual(true_early, 1.33, places=2)
        self.assertAlmostEqual(true_late, 7.48, places=2)

        values = [96 - 4 * math.log(1 - (k - 0.5) / 100) for k in range(1, 101)]
        _, _, skewness = check_shift.sample_moments(values)
        self.assertAlmostEqual(skewness, 1.76, places=2)
        early, late = check_shift.early_late(values, 100.0)
        print(f"check-shift: exponential quantiles: early {early:.3f} ps, late {late:.3f} ps", flush=True)
        self.assertAlmostEqual(early, 1.98, places=2)
        self.assertGreaterEqual(early, true_early)
        self.assertAlmostEqual(late, 7.29, places=2)
        self.assertLessEqual(abs(late - true_late), 0.05 * true_late)

    def test_a_skewness_past_2_25_keeps_early_positive(self):
        values = [100.0] * 29 + [130.0]
        mean, std, skewness = check_shift.sample_moments(values)
        self.assertGreater(skewness, 5.0)
        self.assertLess(100.0 - expansion(mean, std, skewness, -3.0), 0)
        early, late = check_shift.early_late(values, 100.0)
        self.assertGreater(early, 0)
        self.assertGreater(late, early)

    def test_the_quantile_rises_with_z(self):
        zs = [k / 4 for k in range(-16, 17)]
        for skewness in [k / 2 for k in range(-18, 19)] + [-0.00101, -0.00099, 0.00099, 0.00101]:
            quantiles = [check_shift.lognormal_quantile(10.0, 2.0, skewness, z) for z in zs]
            with self.subTest(skewness=skewness):
                self.assertTrue(all(low < high for low, high in zip(quantiles, quantiles[1:])))

    def test_a_small_skewness_agrees_with_the_expansion(self):
        mean, std = 50.0, 4.0
        lognormal = check_shift.sigma_about(mean, std, 0.3, mean)
        expanded = ((mean - expansion(mean, std, 0.3, -3.0)) / 3, (expansion(mean, std, 0.3, 3.0) - mean) / 3)
        for ours, theirs in zip(lognormal, expanded):
            self.assertLess(abs(ours - theirs), 0.01 * std)

    def test_the_quantile_is_the_definition_at_every_skewness(self):
        for skewness in (0.01, 0.3, 1.0, 2.5, 9.0):
            for z in (-3.0, -1.0, 0.0, 2.0, 3.0):
                with self.subTest(skewness=skewness, z=z):
                    self.assertAlmostEqual(check_shift.lognormal_quantile(5.0, 2.0, skewness, z),
                                           plain_lognormal(5.0, 2.0, skewness, z), places=7)
                    self.assertAlmostEqual(check_shift.lognormal_quantile(5.0, 2.0, -skewness, z),
                                           10.0 - plain_lognormal(5.0, 2.0, skewness, -z), places=7)

    def test_both_sides_of_the_normal_limit(self):
        for sign in (1, -1):
            for z in (-3.0, 3.0):
                normal = check_shift.lognormal_quantile(0.0, 1.0, sign * 0.00099, z)
                self.assertEqual(normal, z)
                skewed = check_shift.lognormal_quantile(0.0, 1.0, sign * 0.00101, z)
                self.assertAlmostEqual(skewed, expansion(0.0, 1.0, sign * 0.00101, z), delta=1e-6)
                self.assertGreater(abs(skewed - z), 0.001)


# Stand-in for ngspice: prints each measurement of a deck from the samples of a JSON file, as
# nominal + scale * u[k] ps for sample k = seed - first seed, and the rails for the output levels. A side state
# listed under "sides" adds its offset to the nominal and multiplies the scale by its factor. An offset under
# "nominal_offset" for a policy and input edge moves the nominal run alone.
STAND_IN = r'''#!/usr/bin/env python3
import json, os, re, sys
from pathlib import Path
config = json.loads(Path(os.environ["STAND_IN_NGSPICE"]).read_text())
deck = Path(sys.argv[-1]).read_text()
seed = re.search(r"^\.option seed=(\d+)$", deck, re.M)
section = re.search(r'^\.lib "[^"]*" (\S+)$', deck, re.M).group(1)
policy = re.search(r'^\.include "([^"]*)"$', deck, re.M).group(1).split("/")[-2]
if (seed is None) != (section == "tt"):
    print("Error: the seed and the section disagree")
    sys.exit(1)
mode = config.get("mode", "")
if mode == "error":
    print("Error: stand-in failure")

# Answer a delay deck with equal delays in every policy
edge = re.search(r"targ v\(\w+\) val=\S+ (rise|fall)=1", deck)
if re.search(r"^\.meas tran delay ", deck, re.M):
    rises = edge.group(1) == "rise"
    print(f"delay = {config['delay'] * 1e-12:e} targ= 0 trig= 0")
    print(f"before = {0.0 if rises else 1.8:e}")
    print(f"after = {1.8 if rises else 0.0:e}")
    sys.exit(0)

senses = dict(re.findall(r"^\* (s\d+): \w+ to \w+, (\w+),", deck, re.M))
sides = dict(re.findall(r"^\* (s\d+): \w+ to \w+, \w+, side (.*)$", deck, re.M))
for name, label in re.findall(r"^meas tran ((?:in_rise|in_fall|level\d)_(s\d+)) ", deck, re.M):
    quantity = name[:-len(label) - 1]
    if quantity.startswith("level"):
        rails = (0.0, 1.8, 0.0) if senses[label] == "positive_unate" else (1.8, 0.0, 1.8)
        print(f"{name} = {0.9 if mode == 'stuck' and quantity == 'level2' else rails[int(quantity[-1])]:e}")
        continue
    if mode == "missing" and quantity == "in_fall":
        continue
    if mode == "garbled" and quantity == "in_fall":
        print(f"{name} = three")
        continue
    nominal, scale = config["policies"][policy]["rise" if quantity == "in_rise" else "fall"]
    offset, factor = config.get("sides", {}).get(sides[label], [0.0, 1.0])
    nominal, scale = nominal + offset, scale * factor
    if seed is None:
        input_edge = "rise" if quantity == "in_rise" else "fall"
        value = nominal + config.get("nominal_offset", {}).get(policy, {}).get(input_edge, 0.0)
    else:
        value = nominal + scale * config["u"][int(seed.group(1)) - config["first"]]
    print(f"{name} = {value * 1e-12:e} targ= 0 trig= 0")
'''

# Thirty samples of skewness near 1.6, which set early and late apart
U = [-math.log(1 - (k - 0.5) / 30) - 1 for k in range(1, 31)]
NETLIST = ".subckt made_up_nand2 A B VGND VNB VPB VPWR Y\n.ends\n"
O21AI_NETLIST = ".subckt made_up_o21ai A1 A2 B1 VGND VNB VPB VPWR Y\n.ends\n"


def set_table_point(text, group, value_ns, sigma_type=None):
    """Liberty text with one table of A to Y set to value_ns at slew 0.4 ns and load 0.04 pF, or removed for None"""
    start = text.index('related_pin : "A";')
    end = text.index("timing ()", start)
    head = rf'\n[ ]*{group} \("\w+"\) \{{' + (rf'\s*sigma_type : "{sigma_type}";' if sigma_type else "")
    if value_ns is None:
        match = re.compile(head + r"[^}]*\}").search(text, start, end)
        return text[:match.start()] + text[match.end():]
    match = re.compile(head + r'[^}]*?values \("[^"]*", \\\s*"([^"]*)"').search(text, start, end)
    values = match.group(1).split(", ")
    values[-1] = value_ns if isinstance(value_ns, str) else f"{value_ns:.6g}"
    return text[:match.start(1)] + ", ".join(values) + text[match.end(1):]


class SigmaJudgeTest(unittest.TestCase):
    def setUp(self):
        print(f"check-shift: {self._testMethodName}", flush=True)

    def test_just_inside_and_just_past_the_floor(self):
        self.assertEqual(check_shift.sigma_tolerance(10.0), 1.0)
        self.assertTrue(check_shift.judge_sigma(10.99, 10.0, 2.0, 5.0).passed)
        self.assertTrue(check_shift.judge_sigma(9.01, 10.0, 2.0, 5.0).passed)
        self.assertFalse(check_shift.judge_sigma(11.01, 10.0, 2.0, 5.0).passed)
        self.assertFalse(check_shift.judge_sigma(8.99, 10.0, 2.0, 5.0).passed)
        self.assertTrue(check_shift.judge_sigma(-10.99, -10.0, 2.0, 5.0).passed)
        self.assertFalse(check_shift.judge_sigma(-11.01, -10.0, 2.0, 5.0).passed)

    def test_just_inside_and_just_past_the_share(self):
        self.assertEqual(check_shift.sigma_tolerance(40.0), 2.0)
        self.assertTrue(check_shift.judge_sigma(41.99, 40.0, 0.0, 10.0).passed)
        self.assertFalse(check_shift.judge_sigma(42.01, 40.0, 0.0, 10.0).passed)
        self.assertTrue(check_shift.judge_sigma(38.01, 40.0, 0.0, 10.0).passed)
        self.assertFalse(check_shift.judge_sigma(37.99, 40.0, 0.0, 10.0).passed)

    def test_a_factor_of_two_fails(self):
        for direct in (10.0, -10.0, 2.5):
            self.assertFalse(check_shift.judge_sigma(2 * direct, direct, 0.0, -6.0).passed)
            self.assertFalse(check_shift.judge_sigma(direct / 2, direct, 0.0, -6.0).passed)
            self.assertTrue(check_shift.judge_sigma(direct, direct, 0.0, -6.0).passed)

    def test_a_swapped_edge_or_type_fails(self):
        verdict = check_shift.judge_sigma(3.0, 8.0, 3.0, 1.0)
        self.assertEqual(verdict.status, "miss")
        verdict = check_shift.judge_sigma(1.0, 8.0, 3.0, 1.0)
        self.assertEqual(verdict.status, "miss")

    def test_a_point_that_cannot_tell_a_swapped_edge_is_undecided(self):
        verdict = check_shift.judge_sigma(8.0, 8.0, 7.5, 1.0)
        self.assertEqual(verdict.status, "undecided")
        self.assertIn("swapped edge", verdict.reason)

    def test_a_point_that_cannot_tell_early_from_late_is_undecided(self):
        verdict = check_shift.judge_sigma(8.0, 8.0, 1.0, 8.9)
        self.assertEqual(verdict.status, "undecided")
        self.assertIn("early taken for late", verdict.reason)
        self.assertTrue(check_shift.judge_sigma(8.0, 8.0, 1.0, 9.1).passed)

    def test_a_shift_too_small_for_a_factor_of_two_is_undecided(self):
        verdict = check_shift.judge_sigma(1.9, 1.9, -5.0, 8.0)
        self.assertEqual(verdict.status, "undecided")
        self.assertIn("factor of 2", verdict.reason)
        self.assertTrue(check_shift.judge_sigma(2.1, 2.1, -5.0, 8.0).passed)

    def test_the_point_of_largest_margin_is_chosen_in_both_orders(self):
        # The larger shift loses when its other type lies within the tolerance
        large_but_close = (sigma_row(9.0), 0.0, 8.5)
        smaller_but_clear = (sigma_row(5.0, "cell_fall"), 0.0, 0.0)
        for candidates in ([large_but_close, smaller_but_clear], [smaller_but_clear, large_but_close]):
            self.assertEqual(check_shift.choose_sigma_point(candidates)[0]["shift"], 5.0)
        larger = (sigma_row(-12.0), 0.0, 0.0)
        for candidates in ([larger, smaller_but_clear], [smaller_but_clear, larger]):
            self.assertEqual(check_shift.choose_sigma_point(candidates)[0]["shift"], -12.0)
        with self.assertRaises(check_shift.CheckError):
            check_shift.choose_sigma_point([])

    def test_the_sigma_key_stands_beside_the_delay_key(self):
        self.assertEqual(check_shift.sigma_pending_key("hd", "coupled", "plain"),
                         "project:check:policy-shift/hd/coupled-plain/sigma")


class SigmaInputTest(unittest.TestCase):
    def setUp(self):
        print(f"check-shift: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_moments_of_a_known_skewed_sample(self):
        # Mean 4, m2 10, m3 36: deviation sqrt(12.5), skewness 36 / 10^1.5
        mean, std, skewness = check_shift.sample_moments([1.0, 2.0, 3.0, 4.0, 10.0])
        self.assertAlmostEqual(mean, 4.0)
        self.assertAlmostEqual(std, 3.5355339059)
        self.assertAlmostEqual(skewness, 1.1384199577)

        # Measure both sigmas from a nominal of 3.5, and mirror them for the mirrored sample
        early, late = check_shift.early_late([1.0, 2.0, 3.0, 4.0, 10.0], 3.5)
        self.assertAlmostEqual(early, (3.5 - plain_lognormal(4.0, 3.5355339059, 1.1384199577, -3.0)) / 3, places=5)
        self.assertAlmostEqual(late, (plain_lognormal(4.0, 3.5355339059, 1.1384199577, 3.0) - 3.5) / 3, places=5)
        self.assertAlmostEqual(early, 2.016540, places=5)
        self.assertAlmostEqual(late, 5.691604, places=5)
        early, late = check_shift.early_late([-1.0, -2.0, -3.0, -4.0, -10.0], -3.5)
        self.assertAlmostEqual(early, 5.691604, places=5)
        self.assertAlmostEqual(late, 2.016540, places=5)

    def test_equal_or_too_few_samples_fail(self):
        with self.assertRaises(check_shift.CheckError):
            check_shift.sample_moments([5.0] * 10)
        with self.assertRaises(check_shift.CheckError):
            check_shift.sample_moments([1.0, 2.0])

    def test_sigma_rows_are_read_with_their_type(self):
        path = self.folder / "shifts.csv"
        write_csv(path, [worst_row(9.0), sigma_row(2.0), sigma_row(1.0, "rise_transition", "early")])
        rows = check_shift.read_shift_csv(path)
        self.assertEqual([row["shift"] for row in check_shift.sigma_candidate_rows(rows)], [2.0])
        for garbled in (sigma_row(2.0, sigma_type=""), sigma_row(2.0, sigma_type="middle"),
                        dict(worst_row(9.0), sigma_type="late")):
            write_csv(path, [worst_row(9.0), garbled])
            with self.assertRaises(check_shift.CheckError):
                check_shift.read_shift_csv(path)

    def test_the_sigma_tables_are_read_at_the_point(self):
        path = CASES / "hd/sigma_plain/made_up_nand2.tt_025C_1v80.lib"
        row = sigma_row(6.0)
        self.assertAlmostEqual(check_shift.sigma_table_value(path, "made_up_nand2", row, "cell_fall", "late"), 23.0)
        self.assertAlmostEqual(check_shift.sigma_table_value(path, "made_up_nand2", dict(row, slew_ns=0.01),
                                                             "cell_fall", "early"), 12.0 - 1.0)
        with self.assertRaises(check_shift.CheckError):
            check_shift.sigma_table_value(path, "made_up_nand2", dict(row, load_pf=0.02), "cell_fall", "late")
        partial = CASES / "hd/sigma_partial/made_up_nand2.tt_025C_1v80.lib"
        with self.assertRaises(check_shift.CheckError):
            check_shift.sigma_table_value(partial, "made_up_nand2", dict(row, related_pin="B"), "cell_fall", "late")
        with self.assertRaises(check_shift.CheckError):
            check_shift.sigma_table_value(CASES / "hd/plain/made_up_nand2.tt_025C_1v80.lib", "made_up_nand2", row,
                                          "cell_rise", "late")

    def test_the_tables_are_read_by_when(self):
        path = CASES / "hd/when_coupled/made_up_o21ai.tt_025C_1v80.lib"
        for when, delay, sigma in (("A1&!A2", 240.0, 33.0), ("!A1&A2", 260.0, 38.0), ("!A1&!A2", 280.0, 43.0)):
            with self.subTest(when=when):
                row = o21ai_row(1.0, when)
                self.assertAlmostEqual(check_shift.table_value(path, "made_up_o21ai", row, "cell_fall"), delay)
                self.assertAlmostEqual(check_shift.sigma_table_value(path, "made_up_o21ai", row, "cell_rise", "late"),
                                       sigma)
        for when in ("", "A1&A2"):
            with self.subTest(when=when):
                with self.assertRaisesRegex(check_shift.CheckError, "0 timing groups of B1 to Y"):
                    check_shift.table_value(path, "made_up_o21ai", o21ai_row(1.0, when), "cell_fall")
                with self.assertRaisesRegex(check_shift.CheckError, "0 timing groups of B1 to Y"):
                    check_shift.sigma_table_value(path, "made_up_o21ai", o21ai_row(1.0, when), "cell_rise", "late")

    def test_the_seeds_come_from_the_montecarlo_table(self):
        self.assertEqual(check_shift.montecarlo_seeds(MONTECARLO), (1000, 30))
        path = self.folder / "cells.toml"
        for seed, samples in ((1, 30), (10 ** 9, 100000)):
            path.write_text(f"[montecarlo]\nseed = {seed}\nsamples = {samples}\n")
            self.assertEqual(check_shift.montecarlo_seeds(path), (seed, samples))
        for text in ("", "[montecarlo]\nseed = 1000\n", "[montecarlo]\nseed = 1000\nsamples = 29\n",
                     "[montecarlo]\nseed = 1000\nsamples = 100001\n", "[montecarlo]\nseed = 0\nsamples = 30\n",
                     "[montecarlo]\nseed = 1000000001\nsamples = 30\n", "[montecarlo]\nseed = -1\nsamples = 30\n",
                     "[montecarlo]\nseed = true\nsamples = 30\n", "[montecarlo]\nseed = 1000\nsamples = \"ten\"\n",
                     "[montecarlo]\nseed = 1000\nsamples = 30.0\n", "[montecarlo\n"):
            with self.subTest(text=text):
                path.write_text(text)
                with self.assertRaises(check_shift.CheckError):
                    check_shift.montecarlo_seeds(path)

    def test_the_corner_needs_its_mismatch_section_and_models(self):
        models = self.folder / "models.spice"
        models.write_text("* made-up models\n")
        corner = check_shift.read_sigma_corner(CASES / "cells_sigma.toml", "tt_025C_1v80", str(models))
        self.assertEqual((corner["section"], corner["mismatch"], corner["models"]), ("tt", "tt_mm", str(models)))
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_sigma_corner(CASES / "cells_sigma.toml", "tt_025C_1v80", str(self.folder / "absent"))
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_sigma_corner(CASES / "cells_sigma.toml", "tt_025C_1v80")
        path = self.folder / "cells.toml"
        path.write_text('[[corner]]\nname = "tt_025C_1v80"\nsection = "tt"\nvdd = 1.8\ntemp = 25\n')
        with self.assertRaises(check_shift.CheckError):
            check_shift.read_sigma_corner(path, "tt_025C_1v80", str(models))

    def test_a_sample_deck_holds_one_seed_on_the_mismatch_section(self):
        models = self.folder / "models.spice"
        models.write_text("* made-up models\n")
        netlist = self.folder / "made_up_nand2.spice"
        netlist.write_text(NETLIST)
        lib = CASES / "hd/sigma_coupled/made_up_nand2.tt_025C_1v80.lib"
        liberty = check_shift.read_cell_liberty(lib, "made_up_nand2")
        corner = check_shift.read_sigma_corner(CASES / "cells_sigma.toml", "tt_025C_1v80", str(models))
        template = (check_shift.SOURCE / "decks/shift_mc.sp").read_text()
        states = check_shift.side_states(liberty.function, liberty.inputs, "A", "negative_unate")
        sample = check_shift.sigma_deck(template, "made_up_nand2", liberty, lib, netlist, corner, states,
                                        sigma_row(6.0), 1003)
        self.assertEqual([line for line in sample.splitlines() if "seed" in line and line.startswith(".")],
                         [".option seed=1003"])
        self.assertIn(f'.lib "{models}" tt_mm', sample)
        self.assertIn("alter @vb[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]", sample)
        self.assertIn("cload y 0 4e-14", sample)
        nominal = check_shift.sigma_deck(template, "made_up_nand2", liberty, lib, netlist, corner, states,
                                         sigma_row(6.0), None)
        self.assertNotIn(".option seed", nominal)
        self.assertIn(f'.lib "{models}" tt\n', nominal)
        with self.assertRaises(check_shift.CheckError):
            check_shift.sigma_deck(template.replace("{{RUNS}}", ""), "made_up_nand2", liberty, lib, netlist, corner,
                                   states, sigma_row(6.0), 1003)
        with self.assertRaises(check_shift.CheckError):
            check_shift.sigma_deck(template.replace("{{SEED}}", "{{SEED}}\n.option seed=7"), "made_up_nand2",
                                   liberty, lib, netlist, corner, states, sigma_row(6.0), 1003)


def install_stand_in(test, cell, netlist_text, policies):
    """Put the stand-in ngspice first on PATH in a fresh folder, with one netlist of the cell per policy"""
    print(f"check-shift: {test._testMethodName}", flush=True)
    test.folder = Path(tempfile.mkdtemp())
    bin_folder = test.folder / "bin"
    bin_folder.mkdir()
    stand_in = bin_folder / "ngspice"
    stand_in.write_text(STAND_IN)
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IEXEC)
    test.path = os.environ["PATH"]
    os.environ["PATH"] = f"{bin_folder}{os.pathsep}{test.path}"
    os.environ["STAND_IN_NGSPICE"] = str(test.folder / "stand_in.json")
    for policy in policies:
        netlist = test.folder / "netlists/hd" / policy / f"{cell}.spice"
        netlist.parent.mkdir(parents=True)
        netlist.write_text(netlist_text)
    (test.folder / "models.spice").write_text("* made-up models\n")


def run_point_check(test, pending, cell_lib=None, jobs=None):
    """Run the whole check on the test folder's shifts.csv with the stand-in, and return its status and output"""
    arguments = ["--csv", str(test.folder / "shifts.csv"), "--cells", str(MONTECARLO),
                 "--cell-lib", cell_lib or str(CASES / "{lib}/{policy}/{cell}.{corner}.lib"),
                 "--netlist", str(test.folder / "netlists/{lib}/{policy}/{cell}.spice"),
                 "--models", str(test.folder / "models.spice"), "--run-root", str(test.folder / "run"),
                 "--pending", str(pending)] + (["--jobs", str(jobs)] if jobs else [])
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        status = check_shift.main(arguments)
    return status, output.getvalue()


class SigmaPointTest(unittest.TestCase):
    """The whole check on a report with sigma, with ngspice replaced by a stand-in"""

    def setUp(self):
        install_stand_in(self, "made_up_nand2", NETLIST, ("sigma_coupled", "sigma_plain"))
        self.pending = self.folder / "pending"

        # Negative unate: the input fall gives cell_rise, the input rise cell_fall, each at its written nominal
        self.config = {"first": 1000, "u": U, "delay": 100.0, "policies": {
            "sigma_coupled": {"fall": [800.0, 10.0], "rise": [240.0, 4.0]},
            "sigma_plain": {"fall": [770.0, 6.0], "rise": [240.0, 3.0]}}}
        self.early, self.late = check_shift.early_late(U, 0.0)
        self.cell_lib = str(CASES / "{lib}/{policy}/{cell}.{corner}.lib")

    def tearDown(self):
        os.environ["PATH"] = self.path
        del os.environ["STAND_IN_NGSPICE"]
        shutil.rmtree(self.folder)

    def run_check(self, reported, pending=("project:check:policy-shift/hd/sigma_coupled-sigma_plain",)):
        (self.folder / "stand_in.json").write_text(json.dumps(self.config))
        self.pending.write_text("".join(f"{key}  made-up row\n" for key in pending))
        delay = dict(worst_row(0.5), first="sigma_coupled", second="sigma_plain", slew_ns=0.4, load_pf=0.04)
        write_csv(self.folder / "shifts.csv", [delay, sigma_row(reported), sigma_row(0.1, "cell_fall")])
        return run_point_check(self, self.pending, self.cell_lib, jobs=2)

    def direct(self):
        return (10.0 - 6.0) * self.late

    def write_libraries(self, changes):
        """Copy both Liberty files of the point into the run folder, with each (policy, group, sigma type) of the
        changes set to its value (ns) at the point"""
        for policy in ("sigma_coupled", "sigma_plain"):
            text = (CASES / "hd" / policy / "made_up_nand2.tt_025C_1v80.lib").read_text()
            for (changed, group, sigma_type), value in changes.items():
                if changed == policy:
                    text = set_table_point(text, group, value, sigma_type)
            path = self.folder / "lib/hd" / policy / "made_up_nand2.tt_025C_1v80.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        self.cell_lib = str(self.folder / "lib/{lib}/{policy}/{cell}.{corner}.lib")

    def miss(self, output, policy, quantity, written, direct, bound):
        path = self.cell_lib.format(lib="hd", policy=policy, cell="made_up_nand2", corner="tt_025C_1v80")
        self.assertIn(f"hd {policy} made_up_nand2 {quantity}: nominal error {written - direct:+.3f} ps (written "
                      f"{written:.3f} ps in {path}, direct {direct:.3f} ps), more than {bound:.3f} ps", output)
        self.assertIn("FAIL", output)

    def test_a_shift_just_within_the_tolerance_passes(self):
        for reported in (self.direct() + 0.99, self.direct() - 0.99):
            status, output = self.run_check(reported)
            self.assertEqual(status, 0, output)
            self.assertIn("late sigma of cell_rise", output)
            self.assertIn(f"direct {self.direct():+.2f} ps", output)
            self.assertIn(f"other edge {(4.0 - 3.0) * self.late:+.2f} ps", output)
            self.assertIn(f"other type {(10.0 - 6.0) * self.early:+.2f} ps", output)
            self.assertIn("seeds 1000 to 1029", output)

    def test_a_shift_just_past_the_tolerance_fails(self):
        for reported in (self.direct() + 1.01, self.direct() - 1.01):
            status, output = self.run_check(reported)
            self.assertEqual(status, 1, output)
            self.assertIn("misses the direct sigma shift", output)

    def test_the_other_type_or_edge_in_place_of_this_one_fails(self):
        status, output = self.run_check((10.0 - 6.0) * self.early)
        self.assertEqual(status, 1, output)
        status, output = self.run_check((4.0 - 3.0) * self.late)
        self.assertEqual(status, 1, output)

    def test_a_small_shift_is_undecided_and_needs_its_pending_row(self):
        self.config["policies"]["sigma_plain"]["fall"][1] = 9.8
        direct = 0.2 * self.late
        status, output = self.run_check(direct)
        self.assertEqual(status, 1, output)
        self.assertIn("too small", output)
        status, output = self.run_check(direct, ("project:check:policy-shift/hd/sigma_coupled-sigma_plain",
                                                 "project:check:policy-shift/hd/sigma_coupled-sigma_plain/sigma"))
        self.assertEqual(status, 0, output)
        self.assertIn("LISTED", output)

    def test_a_pending_row_of_a_passing_point_fails(self):
        status, output = self.run_check(self.direct(), (
            "project:check:policy-shift/hd/sigma_coupled-sigma_plain",
            "project:check:policy-shift/hd/sigma_coupled-sigma_plain/sigma"))
        self.assertEqual(status, 1, output)
        self.assertIn("must be removed", output)
        status, output = self.run_check(self.direct(), (
            "project:check:policy-shift/hd/sigma_coupled-sigma_plain",
            "project:check:policy-shift/hdll/sigma_coupled-sigma_plain/sigma"))
        self.assertEqual(status, 1, output)
        self.assertIn("names no point", output)

    def test_a_garbled_missing_failed_or_unsettled_measurement_fails(self):
        for mode, message in (("garbled", "not a number"), ("missing", "no in_fall_s0"), ("error", "Error"),
                              ("stuck", "not at 1.8 V")):
            self.config["mode"] = mode
            status, output = self.run_check(self.direct())
            self.assertEqual(status, 1, output)
            self.assertIn(message, output)

    def test_samples_that_are_all_equal_fail(self):
        self.config["policies"]["sigma_plain"]["fall"][1] = 0.0
        status, output = self.run_check(self.direct())
        self.assertEqual(status, 1, output)
        self.assertIn("are equal", output)

    def test_a_direct_nominal_past_2_ps_fails_below_40_ps(self):
        self.write_libraries({("sigma_coupled", "cell_fall", None): 0.03})
        self.config["policies"]["sigma_coupled"]["rise"][0] = 30.0
        for offset in (2.01, -2.01):
            self.config["nominal_offset"] = {"sigma_coupled": {"rise": offset}}
            status, output = self.run_check(self.direct())
            self.assertEqual(status, 1, output)
            self.miss(output, "sigma_coupled", "cell_fall", 30.0, 30.0 + offset, 2.0)
        for offset in (1.99, -1.99):
            self.config["nominal_offset"] = {"sigma_coupled": {"rise": offset}}
            status, output = self.run_check(self.direct())
            self.assertEqual(status, 0, output)
            self.assertIn(f"direct {self.direct():+.2f} ps", output)

    def test_a_direct_nominal_past_5_percent_fails_above_40_ps(self):
        # Place the direct nominal a share of itself above and below the written 800 ps, to the digits printed
        for share, passes in ((0.0501, False), (0.0499, True)):
            for direct in (round(800.0 / (1 - share), 3), round(800.0 / (1 + share), 3)):
                self.config["nominal_offset"] = {"sigma_coupled": {"fall": direct - 800.0}}
                status, output = self.run_check(self.direct())
                self.assertEqual(status, 0 if passes else 1, output)
                if not passes:
                    self.miss(output, "sigma_coupled", "cell_rise", 800.0, direct, 0.05 * direct)

    def test_the_sigma_is_measured_from_the_written_nominal(self):
        # Move the direct nominal alone, which must leave the direct shift where it was
        for offset in (12.0, -12.0):
            self.config["nominal_offset"] = {"sigma_coupled": {"fall": offset}, "sigma_plain": {"fall": -offset}}
            status, output = self.run_check(self.direct())
            self.assertEqual(status, 0, output)
            self.assertIn(f"direct {self.direct():+.2f} ps", output)

        # Move the written d0 of sigma_coupled up by 12 ps with its sigma tables, which lowers its late sigma by 4 ps
        self.write_libraries({("sigma_coupled", "cell_rise", None): 0.812,
                              ("sigma_coupled", "ocv_sigma_cell_rise", "late"): 0.029,
                              ("sigma_coupled", "ocv_sigma_cell_rise", "early"): 0.034})
        moved = self.direct() - 4.0
        for offset in (0.0, 12.0, -12.0):
            self.config["nominal_offset"] = {"sigma_coupled": {"fall": offset}}
            status, output = self.run_check(moved + 0.99)
            self.assertEqual(status, 0, output)
            self.assertIn(f"direct {moved:+.2f} ps", output)
            status, output = self.run_check(moved + 1.01)
            self.assertEqual(status, 1, output)
            self.assertIn(f"direct {moved:+.2f} ps", output)
            self.assertIn("misses the direct sigma shift", output)

    def test_a_nominal_miss_in_either_policy_fails(self):
        # Miss each table of each policy in turn, the first policy ahead of the second and after it
        written = {("sigma_coupled", "fall"): 800.0, ("sigma_coupled", "rise"): 240.0,
                   ("sigma_plain", "fall"): 770.0, ("sigma_plain", "rise"): 240.0}
        for policy, input_edge, offset in (("sigma_coupled", "fall", 45.0), ("sigma_plain", "rise", -13.0),
                                           ("sigma_plain", "fall", 45.0), ("sigma_coupled", "rise", -13.0)):
            self.config["nominal_offset"] = {policy: {input_edge: offset}}
            status, output = self.run_check(self.direct())
            self.assertEqual(status, 1, output)
            quantity = "cell_rise" if input_edge == "fall" else "cell_fall"
            nominal = written[(policy, input_edge)]
            direct = nominal + offset
            self.miss(output, policy, quantity, nominal, direct, 0.05 * direct)

    def test_a_missing_or_garbled_written_nominal_fails_before_any_run(self):
        (self.folder / "stand_in.json").write_text(json.dumps(self.config))
        template = (SOURCE / "decks/shift_mc.sp").read_text()
        for policy in ("sigma_coupled", "sigma_plain"):
            for value, message in ((None, "0 cell_fall tables"), ("0.2x4", "not a list of numbers")):
                self.write_libraries({(policy, "cell_fall", None): value})
                arguments = argparse.Namespace(
                    cells=MONTECARLO, models=str(self.folder / "models.spice"), cell_lib=self.cell_lib,
                    netlist=str(self.folder / "netlists/{lib}/{policy}/{cell}.spice"),
                    run_root=str(self.folder / "run"), jobs=2)
                with self.assertRaisesRegex(check_shift.CheckError, message):
                    check_shift.sigma_direct(sigma_row(self.direct()), arguments, template)
                self.assertFalse((self.folder / "run").exists())

    def test_missing_models_fail_before_any_run(self):
        (self.folder / "models.spice").unlink()
        status, output = self.run_check(self.direct())
        self.assertEqual(status, 1, output)
        self.assertIn("models", output)
        self.assertFalse((self.folder / "run").exists())

    def test_a_report_without_sigma_simulates_no_sigma_point(self):
        (self.folder / "stand_in.json").write_text(json.dumps(self.config))
        self.pending.write_text("project:check:policy-shift/hd/sigma_coupled-sigma_plain  made-up row\n")
        delay = dict(worst_row(0.5), first="sigma_coupled", second="sigma_plain", slew_ns=0.4, load_pf=0.04)
        write_csv(self.folder / "shifts.csv", [delay])
        status, output = run_point_check(self, self.pending)
        self.assertEqual(status, 0, output)
        self.assertIn("no sigma point", output)
        self.assertFalse((self.folder / "run/sigma").exists())


class WhenPointTest(unittest.TestCase):
    """The whole check on conditioned groups of one related pin and sense, with ngspice replaced by a stand-in"""

    def setUp(self):
        install_stand_in(self, "made_up_o21ai", O21AI_NETLIST, ("when_coupled", "when_plain"))

        # Give the side states that A1&!A2 excludes a slower and wider delay, which shows if they are simulated
        self.config = {"first": 1000, "u": U, "delay": 100.0,
                       "sides": {"A1=0, A2=1": [50.0, 3.0], "A1=1, A2=1": [50.0, 3.0]},
                       "policies": {"when_coupled": {"fall": [800.0, 10.0], "rise": [240.0, 4.0]},
                                    "when_plain": {"fall": [795.0, 6.0], "rise": [235.0, 3.0]}}}
        self.early, self.late = check_shift.early_late(U, 0.0)

    def tearDown(self):
        os.environ["PATH"] = self.path
        del os.environ["STAND_IN_NGSPICE"]
        shutil.rmtree(self.folder)

    def run_check(self, rows):
        (self.folder / "stand_in.json").write_text(json.dumps(self.config))
        pending = self.folder / "pending"
        pending.write_text("project:check:policy-shift/hd/when_coupled-when_plain  made-up row\n")
        write_csv(self.folder / "shifts.csv", rows)
        return run_point_check(self, pending, jobs=2)

    def test_each_conditioned_group_is_simulated_in_its_own_side_state(self):
        direct = (10.0 - 6.0) * self.late
        status, output = self.run_check([o21ai_row(0.5, "A1&!A2"),
                                         o21ai_row(direct, "A1&!A2", "sigma", "late"),
                                         o21ai_row(0.1, "!A1&A2", "sigma", "late")])
        self.assertEqual(status, 0, output)
        self.assertIn("B1 to Y (negative_unate) when A1&!A2 late sigma of cell_rise", output)
        self.assertIn(f"direct {direct:+.2f} ps", output)
        decks = sorted((self.folder / "run/sigma").rglob("hd-when_coupled-seed1000.sp"))
        self.assertEqual(len(decks), 1)
        self.assertEqual(re.findall(r"^\* s\d+: .*$", decks[0].read_text(), re.M),
                         ["* s0: B1 to Y, negative_unate, side A1=1, A2=0"])
        delay_runs = sorted(path.name for path in (self.folder / "run/hd/when_coupled-when_plain/when_coupled").iterdir())
        self.assertEqual(delay_runs, ["A11A20-fall", "A11A20-rise"])

    def test_a_when_that_no_side_state_meets_fails(self):
        status, output = self.run_check([o21ai_row(0.5, "!A1&!A2")])
        self.assertEqual(status, 1, output)
        self.assertIn("meets when '!A1&!A2'", output)
        self.assertIn("FAIL", output)


if __name__ == "__main__":
    unittest.main(verbosity=2)
