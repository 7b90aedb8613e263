#!/usr/bin/env python3
"""Direct Monte Carlo check tests"""
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(SOURCE / "scripts"))
import direct_mc  # noqa: E402

CASES = SOURCE / "tests/cases/direct-mc"
SCRIPT = SOURCE / "scripts/direct_mc.py"
CELL = "sky130_fd_sc_hd__made_up_nand2"
NOMINAL_PS = 100.0
SEEDS = tuple(range(1000, 1030))

# The seed reader takes any count, so its own tests use three decks
SHORT_SEEDS = SEEDS[:3]

# Stand-in ngspice, first on PATH. Every delay and slew of a seed's deck is the written nominal value of its point
# (from "written", by related pin, slew and load) plus the deviation that the JSON file in DIRECT_MC_STAND_IN gives
# for the seed, scaled for each related pin. The nominal deck gives the written value over 1 + nominal_share, plus
# nominal_offset.
STAND_IN = """#!/usr/bin/env python3
# Stand-in ngspice, written by tests/scripts/test_direct_mc.py
import json, os, re, sys
if sys.argv[1:] == ["--version"]:
    print("******")
    print("** ngspice-45 : Circuit level simulation program")
    sys.exit(0)
deck = sys.argv[-1]
with open(os.environ["DIRECT_MC_CALLS"], "a") as calls:
    calls.write(deck + "\\n")
spec = json.load(open(os.environ["DIRECT_MC_STAND_IN"]))
text = open(deck).read()
seed = re.search(r"^\\.option seed=(\\d+)$", text, re.M)
vdd = float(re.search(r"^vvpwr vpwr 0 (\\S+)$", text, re.M).group(1))
points = re.findall(r"^\\* (p\\d+): (\\w+) to \\w+, (\\w+), side .*, slew (\\S+) ns, load (\\S+) pF$", text, re.M)
for label, related, sense, slew, load in points:
    written = spec["written"][f"{related} {slew} {load}"]
    values = {}
    for name in ("delay1", "slew1", "delay2", "slew2"):
        if seed:
            value = written[name] + spec.get("scale", {}).get(related, 1.0) * spec["samples"][seed.group(1)]
        else:
            value = written[name] / (1 + spec.get("nominal_share", 0.0)) + spec.get("nominal_offset", 0.0)
        values[name] = value * 1e-12
    first, second = (0.0, vdd) if sense == "negative_unate" else (vdd, 0.0)
    lines = dict(values, level1=first + spec.get("level_offset", 0.0), level2=second)
    lines = {name: repr(number) for name, number in lines.items()}
    lines.update(spec.get("replace", {}).get(label, {}))
    for name, shown in lines.items():
        if name not in spec.get("omit", {}).get(label, []):
            print(f"direct {label} {name} {shown}")
for line in spec.get("extra", []):
    print(line)
print("ngspice-45 done")
sys.exit(spec.get("status", 0))
"""


def shifted_samples(spread, shift):
    """Deviations of the samples from the written nominal value: standard deviation spread, no skew, and their
    mean shift ps from the written value"""
    step = spread * math.sqrt((len(SEEDS) - 1) / len(SEEDS))
    return [shift + step * (1 if k % 2 else -1) for k in range(len(SEEDS))]


def written_values(path):
    """Written nominal values (ps) of every group and point of a library, keyed as the stand-in reads its decks"""
    library = direct_mc.read_library(path)
    cell_group = direct_mc.find_cell(library, CELL)
    written = {}
    for pin in cell_group["groups"]:
        for timing in pin["groups"]:
            if timing["type"] != "timing":
                continue
            related, sense = timing["attributes"]["related_pin"], timing["attributes"]["timing_sense"]
            first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
            tables = {name: direct_mc.nominal_table(timing, name, library, CELL) for name in direct_mc.QUANTITIES}
            slews, loads = tables["cell_rise"].slews, tables["cell_rise"].loads
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    def value(name):
                        return tables[name].values[row][column] * 1e3
                    written[f"{related} {slew:g} {load:g}"] = {
                        "delay1": value(f"cell_{first}"), "slew1": value(f"{first}_transition"),
                        "delay2": value(f"cell_{second}"), "slew2": value(f"{second}_transition")}
    return written


def shift_library(text, nominal_ps, early_ps, late_ps):
    """A library whose nominal tables are moved by nominal_ps and its early and late sigma tables by their own"""
    lines, table, sigma_type = [], None, None
    for line in text.splitlines():
        opening = re.match(r"\s*(\w+) \(\"fsig_delay_4x4\"\) \{", line)
        if opening:
            table, sigma_type = opening.group(1), None
        kind = re.match(r'\s*sigma_type : "(\w+)";', line)
        if kind:
            sigma_type = kind.group(1)
        if table and re.match(r'\s*(values \(|")', line):
            shift = {None: nominal_ps, "early": early_ps, "late": late_ps}[sigma_type] / 1e3
            line = re.sub(r"\d+\.\d+", lambda match: f"{float(match.group(0)) + shift:.6g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def samples_with_early_error(error):
    """Samples whose direct early sigma is 10 ps minus error and whose late sigma is 10 ps"""
    return shifted_samples(10.0 - error / 2, 1.5 * error)


def samples_with_late_error(error):
    return shifted_samples(10.0 - error / 2, -1.5 * error)


def made_entry(error, early=True, related="A", written_nominal=NOMINAL_PS, direct_nominal=NOMINAL_PS):
    """A judged entry whose early or late sigma misses by error ps"""
    group = direct_mc.GroupEntry(related, "negative_unate", None, [{}])
    cell_set = direct_mc.CellSet("hd", "coupled", "tt_025C_1v80", CELL, [group])
    entry = direct_mc.Entry(cell_set, group, "cell_rise", (0, 0), 0.01, 0.0005, 10.0 + error if early else 10.0,
                            10.0 if early else 10.0 + error, written_nominal, ["p0"], "negative_unate")
    entry.direct_early, entry.direct_late, entry.nominal = 10.0, 10.0, direct_nominal
    direct_mc.judge(entry)
    return entry


class EstimatorTest(unittest.TestCase):
    def setUp(self):
        print(f"direct-mc: {self._testMethodName}", flush=True)

    def test_a_known_skewed_sample(self):
        # Mean 4, squared deviations 9, 4, 1, 36 and cubed -27, -8, -1, 216, so m2 = 12.5 and m3 = 45
        mean, std, skewness = direct_mc.moments([1.0, 2.0, 3.0, 10.0])
        self.assertAlmostEqual(mean, 4.0)
        self.assertAlmostEqual(std, math.sqrt(50.0 / 3.0))
        self.assertAlmostEqual(skewness, 45.0 / 12.5 ** 1.5)
        self.assertAlmostEqual(skewness, 1.018234, places=6)

    def test_skewed_moments_give_early_and_late_from_nominal(self):
        # Skewness 0.5 gives w = 1.027279, beta = 59.7363 ps, tau = 43.4544 ps and sigma = 0.164055, so
        # q(+3) = 141.1742 ps and q(-3) = 79.9713 ps
        early, late = direct_mc.sigma_pair(104.0, 10.0, 0.5, 100.0)
        self.assertAlmostEqual(late, 13.7247, places=4)
        self.assertAlmostEqual(early, 6.6762, places=4)
        early, late = direct_mc.sigma_pair(96.0, 10.0, -0.5, 100.0)
        self.assertAlmostEqual(early, 13.7247, places=4)
        self.assertAlmostEqual(late, 6.6762, places=4)

    def test_a_normal_sample_centred_on_nominal_gives_its_deviation(self):
        values = [100.0 + 7.5 * k for k in (-2, -1, 0, 1, 2)]
        mean, std, skewness = direct_mc.moments(values)
        self.assertEqual(skewness, 0.0)
        early, late = direct_mc.sigma_pair(mean, std, skewness, 100.0)
        self.assertAlmostEqual(early, std)
        self.assertAlmostEqual(late, std)
        self.assertAlmostEqual(std, 7.5 * math.sqrt(10 / 4))

    def test_all_equal_or_too_few_samples_fail(self):
        with self.assertRaisesRegex(direct_mc.CheckError, "all 3 samples are equal"):
            direct_mc.moments([0.1, 0.1, 0.1])
        with self.assertRaises(direct_mc.CheckError):
            direct_mc.moments([1.0, 2.0])

    def test_the_bound_is_1_ps_on_early_and_late(self):
        for early in (True, False):
            for sign in (1, -1):
                self.assertEqual(made_entry(sign * 1.01, early).result, "FAIL")
                self.assertEqual(made_entry(sign * 0.99, early).result, "pass")

    def test_the_worst_entry_is_the_same_in_both_orders(self):
        small, large = made_entry(0.4), made_entry(-0.7, early=False, related="B")
        self.assertIs(direct_mc.worst_entry([small, large]), large)
        self.assertIs(direct_mc.worst_entry([large, small]), large)
        self.assertAlmostEqual(large.error, -0.7)
        first, second = made_entry(0.5), made_entry(-0.5, related="B")
        self.assertIs(direct_mc.worst_entry([first, second]), first)

    def test_the_nominal_bound_is_2_ps_below_40_ps(self):
        for direct, result in ((22.01, "FAIL"), (17.99, "FAIL"), (21.99, "pass"), (18.01, "pass")):
            with self.subTest(direct=direct):
                entry = made_entry(0.0, written_nominal=20.0, direct_nominal=direct)
                self.assertEqual(entry.nominal_bound, 2.0)
                self.assertEqual((entry.nominal_result, entry.sigma_result, entry.result),
                                 (result, "pass", result))

    def test_the_nominal_bound_is_5_percent_above_40_ps(self):
        for share, result in ((0.0501, "FAIL"), (-0.0501, "FAIL"), (0.0499, "pass"), (-0.0499, "pass")):
            with self.subTest(share=share):
                entry = made_entry(0.0, written_nominal=200.0 * (1 + share), direct_nominal=200.0)
                self.assertAlmostEqual(entry.nominal_bound, 10.0)
                self.assertAlmostEqual(entry.nominal_error, 200.0 * share)
                self.assertEqual((entry.nominal_result, entry.sigma_result, entry.result),
                                 (result, "pass", result))

    def test_the_sigma_is_measured_from_the_written_nominal(self):
        samples = [NOMINAL_PS + value for value in shifted_samples(10.0, 0.0)]
        before = made_entry(0.0)
        direct_mc.evaluate(before, samples, NOMINAL_PS)
        self.assertAlmostEqual(before.error, 0.0, places=9)

        # Move the direct nominal within its bound: the sigma error stays
        moved = made_entry(0.0)
        direct_mc.evaluate(moved, samples, NOMINAL_PS + 1.9)
        self.assertEqual((moved.result, moved.direct_early, moved.direct_late),
                         ("pass", before.direct_early, before.direct_late))

        # Move the written nominal with its matching written sigmas: the sigma error stays
        shifted = made_entry(0.0, written_nominal=NOMINAL_PS + 3.0)
        shifted.written_early, shifted.written_late = 11.0, 9.0
        direct_mc.evaluate(shifted, samples, NOMINAL_PS + 3.0)
        self.assertAlmostEqual(shifted.error, before.error, places=9)
        self.assertEqual(shifted.result, "pass")

    def test_the_worst_nominal_is_the_same_in_both_orders(self):
        small = made_entry(0.0, written_nominal=200.0, direct_nominal=205.0)
        large = made_entry(0.0, related="B", written_nominal=20.0, direct_nominal=18.5)
        self.assertIs(direct_mc.worst_nominal([small, large]), large)
        self.assertIs(direct_mc.worst_nominal([large, small]), large)
        first = made_entry(0.0, written_nominal=100.0, direct_nominal=101.0)
        second = made_entry(0.0, related="B", written_nominal=102.0, direct_nominal=101.0)
        self.assertIs(direct_mc.worst_nominal([first, second]), first)
        self.assertIs(direct_mc.worst_nominal([second, first]), second)


class SeedTest(unittest.TestCase):
    def setUp(self):
        print(f"direct-mc: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, seeds):
        for k, seed in enumerate(seeds):
            (self.folder / f"sample-{k}.sp").write_text(f"* product deck\n.lib models tt_mm\n.option seed={seed}\n")

    def test_the_montecarlo_table_takes_the_ranges_of_fsig_mc(self):
        path = self.folder / "cells.toml"
        for seed, samples in ((1, 30), (10 ** 9, 100000), (1000, 30)):
            with self.subTest(seed=seed, samples=samples):
                path.write_text(f"[montecarlo]\nseed = {seed}\nsamples = {samples}\n")
                self.assertEqual(direct_mc.read_montecarlo(direct_mc.read_toml(path), path), (seed, samples))
        for text in ("seed = 1000\nsamples = 29", "seed = 1000\nsamples = 100001", "seed = 0\nsamples = 30",
                     "seed = 1000000001\nsamples = 30", "seed = 1000\nsamples = 3", "seed = 1000",
                     "seed = 1000\nsamples = 30.0", "seed = false\nsamples = 30"):
            with self.subTest(text=text):
                path.write_text(f"[montecarlo]\n{text}\n")
                with self.assertRaisesRegex(direct_mc.CheckError, r"\[montecarlo\]"):
                    direct_mc.read_montecarlo(direct_mc.read_toml(path), path)
        path.write_text("[kit]\n")
        with self.assertRaisesRegex(direct_mc.CheckError, "no \\[montecarlo\\] table"):
            direct_mc.read_montecarlo(direct_mc.read_toml(path), path)

    def test_own_seeds_are_read_back(self):
        self.write(SHORT_SEEDS)
        self.assertEqual(direct_mc.read_seeds(self.folder, 1000, 3), list(SHORT_SEEDS))

    def test_a_missing_or_extra_deck_fails(self):
        self.write(SHORT_SEEDS[:2])
        with self.assertRaisesRegex(direct_mc.CheckError, "missing sample-2.sp"):
            direct_mc.read_seeds(self.folder, 1000, 3)
        self.write(SHORT_SEEDS + (1003,))
        with self.assertRaisesRegex(direct_mc.CheckError, "extra sample-3.sp"):
            direct_mc.read_seeds(self.folder, 1000, 3)
        with self.assertRaisesRegex(direct_mc.CheckError, "does not exist"):
            direct_mc.read_seeds(self.folder / "absent", 1000, 3)

    def test_two_equal_seeds_fail(self):
        self.write((1000, 1001, 1001))
        with self.assertRaisesRegex(direct_mc.CheckError, "sample-1.sp and sample-2.sp both use seed 1001"):
            direct_mc.read_seeds(self.folder, 1000, 3)

    def test_a_seed_set_other_than_ours_fails(self):
        self.write((1001, 1002, 1003))
        with self.assertRaisesRegex(direct_mc.CheckError, "outside 1000 to 1002"):
            direct_mc.read_seeds(self.folder, 1000, 3)
        self.write((1002, 1001, 1000))
        with self.assertRaisesRegex(direct_mc.CheckError, "sample-0.sp uses seed 1002, not 1000"):
            direct_mc.read_seeds(self.folder, 1000, 3)

    def test_a_garbled_or_repeated_seed_line_fails(self):
        self.write(SHORT_SEEDS)
        (self.folder / "sample-1.sp").write_text("* product deck\n.option seed=10O1\n")
        with self.assertRaisesRegex(direct_mc.CheckError, "no .option seed=N line"):
            direct_mc.read_seeds(self.folder, 1000, 3)
        (self.folder / "sample-1.sp").write_text(".option seed=1001\n.options seed=1001\n")
        with self.assertRaisesRegex(direct_mc.CheckError, "2 .option lines"):
            direct_mc.read_seeds(self.folder, 1000, 3)
        (self.folder / "sample-1.sp").write_text("* no seed\n")
        with self.assertRaisesRegex(direct_mc.CheckError, "0 .option lines"):
            direct_mc.read_seeds(self.folder, 1000, 3)


class InputTest(unittest.TestCase):
    def setUp(self):
        print(f"direct-mc: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        self.entries = (CASES / "entries.toml").read_text()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def read(self, text):
        path = self.folder / "entries.toml"
        path.write_text(text)
        return direct_mc.read_entries(path)

    def plan(self, text, library=CASES / "made_up.lib"):
        points, sets = self.read(text)
        corner = direct_mc.Corner("tt_025C_1v80", "tt", "tt_mm", 1.8, 25.0, str(CASES / "models.spice"))
        return direct_mc.plan_cell(sets[0], direct_mc.read_library(library), corner,
                                   CASES / f"{CELL}.spice", points)

    def test_the_case_entries_plan_ten_transients(self):
        plan = self.plan(self.entries)
        self.assertEqual((len(plan.entries), len(plan.transients)), (40, 10))
        entry = next(entry for entry in plan.entries if entry.point == (0, 3) and entry.quantity == "cell_fall")
        self.assertEqual((entry.slew, entry.load), (0.01, 0.05))
        self.assertAlmostEqual(entry.written_nominal, 180.0)

    def test_garbled_entries_fail(self):
        for old, new in (("{ B = 1 }", "{ B = 2 }"), ("{ B = 1 }", "{ B = true }"), ("[2, 2]", "[2, -1]"),
                         ("[2, 2]", "[0, 0]"), ('related_pin = "A"', 'related_pin = "A"\ncolour = "red"'),
                         ('states = [{ A = 1 }]', 'states = []'), ('"negative_unate"', '"non_unate"'),
                         ('libraries = ["hd"]', 'libraries = []'), ('cell = "made_up_nand2"', '')):
            with self.subTest(old=old, new=new), self.assertRaises(direct_mc.CheckError):
                self.read(self.entries.replace(old, new, 1))
        with self.assertRaises(direct_mc.CheckError):
            self.read("points = [[0, 0]\n")

    def test_a_state_that_does_not_select_the_group_fails(self):
        for old, new in (("{ B = 1 }", "{ B = 0 }"), ("{ B = 1 }", "{}"), ("{ B = 1 }", "{ B = 1, C = 0 }"),
                         ('related_pin = "A"', 'related_pin = "C"')):
            with self.subTest(new=new), self.assertRaises(direct_mc.CheckError):
                self.plan(self.entries.replace(old, new, 1))

    def test_a_missing_liberty_group_fails(self):
        with self.assertRaisesRegex(direct_mc.CheckError, "0 timing groups of A negative_unate when B"):
            self.plan(self.entries.replace('states = [{ B = 1 }]', 'when = "B"\nstates = [{ B = 1 }]', 1))

    def test_a_missing_or_garbled_table_fails(self):
        text = (CASES / "made_up.lib").read_text()
        late = text.index('sigma_type : "late"', text.index("ocv_sigma_cell_fall"))
        start = text.rindex("ocv_sigma_cell_fall", 0, late)
        variants = {
            "no late table": text[:start] + text[text.index("}", late) + 1:],
            "no index": text.replace('index_2 ("0.0005, 0.002, 0.01, 0.05");', "", 3),
            "short row": text.replace('"0.01, 0.01, 0.01, 0.01");', '"0.01, 0.01, 0.01");', 1),
            "transposed axes": text.replace('variable_1 : "input_net_transition";\n        variable_2 : '
                                            '"total_output_net_capacitance";',
                                            'variable_1 : "total_output_net_capacitance";\n        variable_2 : '
                                            '"input_net_transition";'),
            "index off the nominal axes": text.replace('index_1 ("0.01, 0.1, 0.5, 1.5");\n                    '
                                                       'index_2 ("0.0005, 0.002, 0.01, 0.05");\n                    '
                                                       'values ("0.01, 0.01', 'index_1 ("0.01, 0.1, 0.6, 1.5");\n'
                                                       '                    index_2 ("0.0005, 0.002, 0.01, 0.05");\n'
                                                       '                    values ("0.01, 0.01', 2),
            "no waveform": re.sub(r"normalized_driver_waveform.*?\}", "", text, count=1, flags=re.S),
            "unterminated": text[:-40],
        }
        for name, variant in variants.items():
            with self.subTest(name=name):
                self.assertNotEqual(variant, text)
                path = self.folder / "variant.lib"
                path.write_text(variant)
                with self.assertRaises(direct_mc.CheckError):
                    self.plan(self.entries, path)
        with self.assertRaises(direct_mc.CheckError):
            self.plan(self.entries, self.folder / "absent.lib")

    def test_the_deck_holds_each_point_in_full(self):
        plan = self.plan(self.entries)
        template = (SOURCE / "decks/direct_mc.sp").read_text()
        deck = direct_mc.render_deck(template, plan, 1001, "ngspice-45", "fingerprint")
        self.assertEqual(deck.text.count(".option seed=1001"), 1)
        self.assertIn(f'.lib "{CASES / "models.spice"}" tt_mm', deck.text)
        self.assertEqual(len(re.findall(r"^tran ", deck.text, re.M)), 10)
        self.assertEqual(len(re.findall(r"^meas tran ", deck.text, re.M)), 60)
        self.assertNotIn("while", deck.text)
        # A 0.01 ns slew is a 16.7 ps ramp, so the step is 0.83 ps and the largest step 5.83 ps
        self.assertIn("alter @va[pulse] = [ 0 1.8 5e-11 1.66666667e-11 1.66666667e-11 ", deck.text)
        self.assertIn("tran 8.33333333e-13 ", deck.text)
        self.assertRegex(deck.text, r"tran 8.33333333e-13 \S+ 0 5.83333333e-12\n")
        nominal = direct_mc.render_deck(template, plan, None, "ngspice-45", "fingerprint")
        self.assertNotIn(".option seed", nominal.text)
        self.assertIn('" tt\n', nominal.text)
        with self.assertRaises(direct_mc.CheckError) as raised:
            direct_mc.render_deck(template.replace("{{SEED}}", ""), plan, 1001, "ngspice-45", "fingerprint")
        self.assertIn("no {{SEED}}", str(raised.exception))


class CheckTest(unittest.TestCase):
    """The whole check with the stand-in ngspice"""

    def setUp(self):
        print(f"direct-mc: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        bin_folder = self.folder / "bin"
        bin_folder.mkdir()
        (bin_folder / "ngspice").write_text(STAND_IN)
        (bin_folder / "ngspice").chmod(0o755)
        self.spec_path = self.folder / "stand-in.json"
        self.calls = self.folder / "calls"
        self.environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", DIRECT_MC_CASES=str(CASES),
                                DIRECT_MC_STAND_IN=str(self.spec_path), DIRECT_MC_CALLS=str(self.calls))
        self.library = self.folder / "hd.lib"
        shutil.copyfile(CASES / "made_up.lib", self.library)
        self.entries = self.folder / "entries.toml"
        shutil.copyfile(CASES / "entries.toml", self.entries)
        self.decks = self.folder / "decks"
        self.decks.mkdir()
        for k, seed in enumerate(SEEDS):
            (self.decks / f"sample-{k}.sp").write_text(f"* stand-in product deck\n.option seed={seed}\n")
        self.markdown = self.folder / "report/direct-mc.md"
        self.csv = self.folder / "report/direct-mc.csv"
        self.runs = 0
        self.written = written_values(CASES / "made_up.lib")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check(self, samples, run_root=None, **spec):
        """Run the check; each run has a run root of its own unless told, because the stand-in's values are not in
        the deck text that keys the cache"""
        self.runs += 1
        run_root = run_root or self.folder / f"run-{self.runs}"
        self.spec_path.write_text(json.dumps(dict(spec, written=self.written,
                                                  samples={str(seed): value for seed, value in zip(SEEDS, samples)})))
        result = subprocess.run([sys.executable, str(SCRIPT), "--entries", str(self.entries),
                                 "--cells", str(CASES / "cells.toml"), "--liberty", str(self.folder / "{library}.lib"),
                                 "--netlist", str(CASES / "{cell}.spice"), "--decks", str(self.decks),
                                 "--run-root", str(run_root), "--markdown", str(self.markdown),
                                 "--csv", str(self.csv), "--run", "test"],
                                capture_output=True, text=True, env=self.environment)
        return result

    def rows(self):
        with self.csv.open(newline="") as stream:
            return list(csv.DictReader(stream))

    def simulated(self):
        return len(self.calls.read_text().splitlines()) if self.calls.exists() else 0

    def assertFails(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(message, result.stdout + result.stderr)

    def test_matching_sigmas_pass_and_are_reported(self):
        result = self.check(shifted_samples(10.0, 0.0))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        rows = self.rows()
        self.assertEqual(len(rows), 40)
        self.assertTrue(all(row["result"] == "pass" and row["direct_early_ps"] == "10.000" for row in rows))
        self.assertTrue(all(row["nominal_result"] == "pass" and row["sigma_result"] == "pass" and
                            row["direct_nominal_ps"] == row["written_nominal_ps"] for row in rows))
        self.assertEqual(rows[0]["run"], "test")
        report = self.markdown.read_text()
        self.assertIn("Result: PASS, 40 of 40 entries pass, 40 with both sigmas within 1 ps and 40 with the nominal "
                      "within its bound.", report)
        self.assertIn("Worst entry: hd coupled tt_025C_1v80 sky130_fd_sc_hd__made_up_nand2", report)
        self.assertEqual(self.simulated(), len(SEEDS) + 1)

    def test_an_early_error_of_1_01_ps_fails_and_0_99_ps_passes(self):
        for error in (1.01, -1.01):
            with self.subTest(error=error):
                self.assertFails(self.check(samples_with_early_error(error)), "more than 1 ps")
                self.assertEqual({row["result"] for row in self.rows()}, {"FAIL"})
                self.assertAlmostEqual(float(self.rows()[0]["sigma_error_ps"]), error, places=3)
        for error in (0.99, -0.99):
            with self.subTest(error=error):
                result = self.check(samples_with_early_error(error))
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                self.assertAlmostEqual(float(self.rows()[0]["direct_late_ps"]), 10.0, places=6)

    def test_a_late_error_of_1_01_ps_fails_and_0_99_ps_passes(self):
        for error in (1.01, -1.01):
            with self.subTest(error=error):
                self.assertFails(self.check(samples_with_late_error(error)), "more than 1 ps")
                self.assertAlmostEqual(float(self.rows()[0]["direct_early_ps"]), 10.0, places=6)
        for error in (0.99, -0.99):
            with self.subTest(error=error):
                self.assertEqual(self.check(samples_with_late_error(error)).returncode, 0)

    def test_the_worst_entry_is_named_in_both_orders(self):
        # Lower the early cell_rise sigma of B at [0,0] by 0.1 ps, so that one entry of B misses by more
        library = self.library.read_text()
        table = library.index("ocv_sigma_cell_rise", library.index('related_pin : "B"'))
        row = library.index('values ("0.01, ', table)
        self.library.write_text(library[:row] + 'values ("0.0099, ' + library[row + len('values ("0.01, '):])

        text = self.entries.read_text()
        head, group_a, group_b = text.split("[[cell.group]]")
        for order in (group_a + "[[cell.group]]" + group_b, group_b + "\n[[cell.group]]" + group_a):
            with self.subTest(first=order.split('"')[1]):
                self.entries.write_text(head + "[[cell.group]]" + order)
                result = self.check(shifted_samples(10.0, 0.0), scale={"A": 1.03, "B": 1.07})
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                self.assertIn("Worst entry: hd coupled tt_025C_1v80 sky130_fd_sc_hd__made_up_nand2 B negative_unate "
                              "ocv_sigma_cell_rise [0,0], error -0.800 ps.", self.markdown.read_text())

    def assertNominalFailsAlone(self, result, failing):
        """The check fails on the nominal of exactly the failing entries, with every sigma within its bound"""
        self.assertFails(result, "nominal error")
        self.assertNotIn("sigma error", result.stderr)
        rows = self.rows()
        self.assertEqual({row["sigma_result"] for row in rows}, {"pass"})
        self.assertTrue(all(abs(float(row["sigma_error_ps"])) < 1e-3 for row in rows))
        self.assertEqual({(row["point"], row["table"]) for row in rows if row["nominal_result"] == "FAIL"}, failing)
        self.assertTrue(all(row["result"] == row["nominal_result"] for row in rows))
        report = self.markdown.read_text()
        self.assertIn("Worst nominal:", report)
        self.assertIn("| Nominal written (ps) | Nominal direct (ps) | Nominal error (ps) | Nominal |", report)

    def test_a_nominal_2_01_ps_off_fails_alone_and_1_99_ps_passes(self):
        # Only the corner [0,0] lies below 40 ps, where 2 ps exceeds 5%
        small = {("0 0", f"ocv_sigma_{quantity}") for quantity in direct_mc.QUANTITIES}
        for offset in (2.01, -2.01):
            with self.subTest(offset=offset):
                self.assertNominalFailsAlone(self.check(shifted_samples(10.0, 0.0), nominal_offset=offset), small)
                self.assertEqual(len([row for row in self.rows() if row["nominal_result"] == "FAIL"]), 8)
        for offset in (1.99, -1.99):
            with self.subTest(offset=offset):
                result = self.check(shifted_samples(10.0, 0.0), nominal_offset=offset)
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                self.assertTrue(all(row["direct_early_ps"] == "10.000" for row in self.rows()))

    def test_a_nominal_5_01_percent_off_fails_alone_and_4_99_percent_passes(self):
        # Every point but the corner [0,0] lies above 40 ps, where 5% exceeds 2 ps
        large = {(point, f"ocv_sigma_{quantity}") for point in ("0 3", "3 0", "3 3", "2 2")
                 for quantity in direct_mc.QUANTITIES}
        for share in (0.0501, -0.0501):
            with self.subTest(share=share):
                self.assertNominalFailsAlone(self.check(shifted_samples(10.0, 0.0), nominal_share=share), large)
        for share in (0.0499, -0.0499):
            with self.subTest(share=share):
                result = self.check(shifted_samples(10.0, 0.0), nominal_share=share)
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_a_written_nominal_moved_with_its_sigmas_keeps_the_sigma_error(self):
        # The samples and the direct nominal stay where they are, so early grows and late shrinks by a third of
        # the move
        self.library.write_text(shift_library((CASES / "made_up.lib").read_text(), 1.5, 0.5, -0.5))
        result = self.check(shifted_samples(10.0, 0.0))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        rows = self.rows()
        self.assertTrue(all(row["direct_early_ps"] == "10.500" and row["direct_late_ps"] == "9.500" and
                            abs(float(row["sigma_error_ps"])) < 1e-3 for row in rows))
        self.assertAlmostEqual(float(rows[0]["written_nominal_ps"]), 21.5, places=3)
        self.assertAlmostEqual(float(rows[0]["direct_nominal_ps"]), 20.0, places=3)

    def test_a_missing_deck_fails_before_any_run(self):
        (self.decks / "sample-1.sp").unlink()
        result = self.check(shifted_samples(10.0, 0.0))
        self.assertFails(result, "missing sample-1.sp")
        self.assertEqual(self.simulated(), 0)
        self.assertIn("Result: FAIL", self.markdown.read_text())

    def test_two_equal_seeds_fail(self):
        (self.decks / "sample-2.sp").write_text(".option seed=1001\n")
        self.assertFails(self.check(shifted_samples(10.0, 0.0)), "both use seed 1001")

    def test_seeds_only_reads_the_decks_and_runs_nothing(self):
        command = [sys.executable, str(SCRIPT), "--entries", str(self.entries), "--cells", str(CASES / "cells.toml"),
                   "--decks", str(self.decks), "--seeds-only"]
        result = subprocess.run(command, capture_output=True, text=True, env=self.environment)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("direct-mc: seeds: PASS", result.stdout)
        self.assertEqual(self.simulated(), 0)
        self.assertFalse(self.markdown.exists())

        # Every sample on one seed, the planted fault's decks, fails
        for k in range(len(SEEDS)):
            (self.decks / f"sample-{k}.sp").write_text(f".option seed={SEEDS[0]}\n")
        result = subprocess.run(command, capture_output=True, text=True, env=self.environment)
        self.assertFails(result, f"sample-0.sp and sample-1.sp both use seed {SEEDS[0]}")
        (self.decks / "sample-1.sp").unlink()
        self.assertFails(subprocess.run(command, capture_output=True, text=True, env=self.environment),
                         "missing sample-1.sp")

    def test_a_seed_set_other_than_ours_fails(self):
        for k, seed in enumerate(SEEDS):
            (self.decks / f"sample-{k}.sp").write_text(f".option seed={seed + 1}\n")
        self.assertFails(self.check(shifted_samples(10.0, 0.0)), "seeds 1030, outside 1000 to 1029")

    def test_a_garbled_or_missing_measurement_fails(self):
        cases = (({"replace": {"p3": {"slew1": "nan"}}}, "slew1 of p3 is not finite"),
                 ({"replace": {"p3": {"slew1": "0.1n"}}}, "slew1 of p3 is '0.1n', not a number"),
                 ({"replace": {"p3": {"slew1": ""}}}, "is garbled: 'direct p3 slew1'"),
                 ({"omit": {"p7": ["delay2"]}}, "delay2 of p7 is missing"),
                 ({"extra": ["direct p3 slew1 1e-10"]}, "slew1 of p3 is printed twice"),
                 ({"extra": ["direct p99 slew1 1e-10"]}, "names no measurement of the deck"),
                 ({"extra": ["Error: measure  delay1_p0  trig(TRIG) : out of interval"]}, "Error: measure"),
                 ({"status": 1}, "ngspice exited with status 1"))
        for spec, message in cases:
            with self.subTest(spec=spec):
                self.assertFails(self.check(shifted_samples(10.0, 0.0), **spec), message)

    def test_an_output_off_its_rail_fails(self):
        self.assertFails(self.check(shifted_samples(10.0, 0.0), level_offset=0.019), "not within 1% of")
        self.assertEqual(self.check(shifted_samples(10.0, 0.0), level_offset=-0.017).returncode, 0)

    def test_all_equal_samples_fail(self):
        self.assertFails(self.check([0.0] * len(SEEDS)), "all 30 samples are equal")

    def test_a_missing_liberty_group_fails(self):
        self.entries.write_text(self.entries.read_text().replace('states = [{ A = 1 }]',
                                                                 'when = "A"\nstates = [{ A = 1 }]'))
        self.assertFails(self.check(shifted_samples(10.0, 0.0)), "0 timing groups of B negative_unate when A")
        self.library.unlink()
        self.assertFails(self.check(shifted_samples(10.0, 0.0)), "does not exist")

    def test_a_library_without_a_sigma_above_3_ps_fails(self):
        text = (CASES / "made_up.lib").read_text()
        for spread, passes in ((2.99, False), (3.01, True)):
            with self.subTest(spread=spread):
                row = ", ".join([f"{spread / 1e3:g}"] * 4)
                self.library.write_text(text.replace('"0.01, 0.01, 0.01, 0.01"', f'"{row}"'))
                result = self.check(shifted_samples(spread, 0.0))
                self.assertEqual(result.returncode, 0 if passes else 1, result.stdout + result.stderr)
                self.assertEqual({row["result"] for row in self.rows()}, {"pass"})
                if not passes:
                    self.assertIn("no entry has a direct sigma above 3 ps", result.stderr)

    def test_runs_are_cached_and_a_failed_run_is_not(self):
        run_root = self.folder / "run"
        self.assertEqual(self.check(shifted_samples(10.0, 0.0), run_root, status=1).returncode, 1)
        failed = self.simulated()
        self.assertGreater(failed, 0)
        self.assertEqual(self.check(shifted_samples(10.0, 0.0), run_root).returncode, 0)
        self.assertEqual(self.simulated(), failed + len(SEEDS) + 1)
        self.assertEqual(self.check(shifted_samples(10.0, 0.0), run_root).returncode, 0)
        self.assertEqual(self.simulated(), failed + len(SEEDS) + 1)
        entries = list((run_root / "cache").rglob("*"))
        self.assertEqual(len([path for path in entries if path.is_file()]), len(SEEDS) + 1)
        self.assertFalse([path for path in entries if ".tmp." in path.name])

    def test_a_torn_cache_entry_is_run_again(self):
        run_root = self.folder / "run"
        self.assertEqual(self.check(shifted_samples(10.0, 0.0), run_root).returncode, 0)
        entry = next(path for path in (run_root / "cache").rglob("*.txt"))
        entry.write_text(entry.read_text()[:-20])
        self.assertEqual(self.check(shifted_samples(10.0, 0.0), run_root).returncode, 0)
        self.assertEqual(self.simulated(), len(SEEDS) + 2)


if __name__ == "__main__":
    unittest.main(verbosity=2)
