#!/usr/bin/env python3
"""Timed path check tests"""
import concurrent.futures
import csv
import os
import re
import shutil
import sys
import tempfile
import types
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(SOURCE / "scripts"))
import timed_path  # noqa: E402
from check_shift import CheckError  # noqa: E402

CASES = SOURCE / "tests/cases/timed-path"
PATH_FILE = SOURCE / "flow/timed_path.toml"
ONE_STAGE_FILE = SOURCE / "flow/one_stage_path.toml"
INV_CHAIN_FILE = SOURCE / "flow/inv_chain_path.toml"
NAND_CHAIN_FILE = SOURCE / "flow/nand_chain_path.toml"
XNOR_B_FILES = {"VPWR": SOURCE / "flow/xnor_b_high_path.toml", "VGND": SOURCE / "flow/xnor_b_low_path.toml"}
SIGMA_LIBRARY = CASES / "hd-coupled-tt-sigma.lib"
LIBRARY_FILE = "hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib"
FUNCTIONS = {"xnor2_1": ("(!A&!B) | (A&B)", ["A", "B"]), "inv_1": ("(!A)", ["A"]), "nand2_1": ("(!A) | (!B)", ["A", "B"])}
LEVELS = {"input_threshold_pct_rise": 0.5, "input_threshold_pct_fall": 0.5, "output_threshold_pct_rise": 0.5,
          "output_threshold_pct_fall": 0.5, "slew_lower_threshold_pct_rise": 0.2, "slew_upper_threshold_pct_rise": 0.8,
          "slew_lower_threshold_pct_fall": 0.2, "slew_upper_threshold_pct_fall": 0.8}
SPICE_LOG = """  Measurements for Transient Analysis

delay_rise          =  7.560725e-10 targ=  1.039406e-09 trig=  2.833333e-10
delay_fall          =  9.029095e-10 targ=  5.352910e-09 trig=  4.450000e-09
level_start         =  2.049670e-08
level_between       =  1.799961e+00
level_end           =  9.176601e-08
"""


def made_up_library():
    library = timed_path.Library(Path("build/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib"), "hd", "coupled",
                                 "tt_025C_1v80", dict(LEVELS), 1.0, None)
    for cell, (function, inputs) in FUNCTIONS.items():
        library.cells[library.cell_name(cell)] = timed_path.LibraryCell(inputs, {"Y": function}, [0.01, 1.5])
    return library


def arc(related, sense, delay, when=None):
    tables = "".join(f"""
        {table} (grid) {{
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.1");
          values ("{value}, {value}", "{value}, {value}");
        }}""" for table, value in (("cell_rise", delay), ("cell_fall", delay), ("rise_transition", 0.05),
                                   ("fall_transition", 0.05)))
    condition = ""
    if when:
        other = when.lstrip("!")
        condition = f"""
        when : "{when}";
        sdf_cond : "{other} == 1'b{0 if when.startswith('!') else 1}";"""
    return f"""
      timing () {{
        related_pin : "{related}";
        timing_sense : {sense};{condition}{tables}
      }}"""


def cell(name, function, inputs, arcs):
    pins = "".join(f"""
    pin ({pin}) {{
      direction : input;
      capacitance : 0.002;
    }}""" for pin in inputs)
    return f"""
  cell ({name}) {{
    area : 1;{pins}
    pin (Y) {{
      direction : output;
      function : "{function}";{"".join(arcs)}
    }}
  }}"""


def tiny_liberty(conditions=False):
    """A library of the path's three cells with flat tables, the allowed xnor2 senses faster than the others"""
    def when(state):
        return state if conditions else None
    cells = [
        cell("sky130_fd_sc_hd__xnor2_1", "(!A&!B) | (A&B)", ["A", "B"],
             [arc("A", "negative_unate", 0.3, when("!B")), arc("A", "positive_unate", 0.1, when("B")),
              arc("B", "negative_unate", 0.3, when("!A")), arc("B", "positive_unate", 0.3, when("A"))]),
        cell("sky130_fd_sc_hd__inv_1", "(!A)", ["A"], [arc("A", "negative_unate", 0.05)]),
        cell("sky130_fd_sc_hd__nand2_1", "(!A) | (!B)", ["A", "B"],
             [arc("A", "negative_unate", 0.07), arc("B", "negative_unate", 0.07)]),
    ]
    return f"""library (sky130_fd_sc_hd__tt_025C_1v80) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template (grid) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.1");
  }}{"".join(cells)}
}}
"""


def strip_sigma(text, keep=(), arc=None, group=r"ocv_sigma_\w+"):
    """The library text without the LVF groups of every cell but those kept, or without those of one arc only,
    given as (cell, related pin, when), and of the groups named"""
    lines = []
    cell = related = when = None
    skipping = None
    for line in text.splitlines():
        match = re.match(r'^\s*cell \("sky130_fd_sc_hd__(\w+)"\) \{', line)
        if match:
            cell = match.group(1)
        if re.match(r"^\s*timing \(\) \{", line):
            related = when = None
        match = re.match(r'^\s*(related_pin|when) : "([^"]*)";', line)
        if match:
            if match.group(1) == "related_pin":
                related = match.group(2)
            else:
                when = match.group(2)
        chosen = cell not in keep if arc is None else (cell, related, when) == arc
        if skipping is None and re.match(rf"^\s*{group} \(", line) and chosen:
            skipping = line[:len(line) - len(line.lstrip())]
            continue
        if skipping is not None:
            if line == skipping + "}":
                skipping = None
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def recount(log, kind, change):
    """The log with the annotated count of one kind of arc and of the total moved by change, the other opposite"""
    def shift(match):
        count, annotated, unannotated = (int(value) for value in match.group(2, 3, 4))
        return f"{match.group(1):<28} {count:>10}  {annotated + change:>10}  {unannotated - change:>10}"
    log = re.sub(rf"^({re.escape(kind)})\s+(\d+)\s+(\d+)\s+(\d+)$", shift, log, count=1, flags=re.M)
    return re.sub(r"^( )\s+(\d+)\s+(\d+)\s+(\d+)$", shift, log, count=1, flags=re.M)


def unannotate(log, line, kind):
    """The log with one arc moved from the annotated list to the unannotated one, and the counts to match"""
    lines = log.split("\n")
    lines.pop(lines.index(line, lines.index("Annotated Arcs"), lines.index("Unannotated Arcs")))
    lines.insert(lines.index("Unannotated Arcs") + 1, line)
    return recount("\n".join(lines), kind, -1)


def swap_words(text, first, second):
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


def write_library(folder, text):
    path = Path(folder) / LIBRARY_FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return timed_path.read_library(path)


def spef_totals(text):
    """Resistance and capacitance of each *D_NET, summed from its *RES and *CAP entries"""
    totals = {}
    net = section = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            net, section = words[1], None
            totals[net] = {"ohm": 0.0, "ff": 0.0, "declared_ff": float(words[2]), "conn": []}
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif words[0] == "*END":
            net = section = None
        elif net and section == "*CONN":
            totals[net]["conn"].append(tuple(words[:3]))
        elif net and section == "*CAP":
            totals[net]["ff"] += float(words[2])
        elif net and section == "*RES":
            totals[net]["ohm"] += float(words[3])
    return totals


class JudgeTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)

    def test_just_inside_and_just_past_the_bound(self):
        self.assertTrue(timed_path.judge([9.99, -9.99]))
        self.assertTrue(timed_path.judge([-9.99, 0.0]))
        self.assertFalse(timed_path.judge([10.01, 0.0]))
        self.assertFalse(timed_path.judge([0.0, -10.01]))
        self.assertAlmostEqual(timed_path.error_percent(1.1001, 1.0), 10.01)
        self.assertAlmostEqual(timed_path.error_percent(0.8999, 1.0), -10.01)
        self.assertFalse(timed_path.judge([timed_path.error_percent(1.1001, 1.0), 0.0]))
        self.assertTrue(timed_path.judge([timed_path.error_percent(0.9001, 1.0), 0.0]))

    def test_a_miss_names_each_arrival_beyond_the_bound(self):
        result = timed_path.Result("hdll", "plain", "tt_025C_1v80", errors={"rise": 15.34, "fall": 0.17,
                                                                             "sdf-rise": 15.34, "sdf-fall": -10.01})
        self.assertFalse(result.passed)
        self.assertEqual(result.reasons, "rise +15.34%, rise after the SDF +15.34% and fall after the SDF -10.01% "
                                         "beyond the 10% bound")
        result.errors = {"rise": 9.99, "fall": -9.99, "sdf-rise": 9.99, "sdf-fall": -9.99}
        self.assertEqual((result.passed, result.reasons), (True, ""))

    def test_a_result_passes_only_when_every_arrival_does(self):
        inside = {"rise": -9.99, "fall": 9.99, "sdf-rise": 9.99, "sdf-fall": -9.99}
        result = timed_path.Result("hd", "coupled", "tt_025C_1v80", errors=dict(inside))
        self.assertTrue(result.passed)
        for arrival in timed_path.JUDGED:
            for past in (10.01, -10.01):
                result.errors = dict(inside, **{arrival: past})
                self.assertFalse(result.passed, f"{arrival} at {past}%")
        self.assertFalse(timed_path.Result("hd", "coupled", "tt_025C_1v80", reason="no run").passed)

    def test_a_result_without_the_sdf_arrivals_fails(self):
        result = timed_path.Result("hd", "coupled", "tt_025C_1v80", errors={"rise": 1.0, "fall": 1.0})
        with self.assertRaises(CheckError):
            result.passed

    def test_an_sdf_arrival_just_past_the_bound_fails_alone(self):
        spice = {"rise": 1.0, "fall": 2.0}
        sta = {"rise": 1.0, "fall": 2.0}
        for sdf, verdict in (({"rise": 1.0999, "fall": 2.0}, True), ({"rise": 1.1001, "fall": 2.0}, False),
                             ({"rise": 1.0, "fall": 1.8002}, True), ({"rise": 1.0, "fall": 1.7998}, False)):
            errors = timed_path.path_errors(sta, sdf, spice)
            self.assertEqual((errors["rise"], errors["fall"]), (0.0, 0.0))
            result = timed_path.Result("hd", "plain", "ss_n40C_1v44", errors=errors)
            self.assertEqual(result.passed, verdict, sdf)

    def test_the_sdf_errors_keep_their_edges(self):
        errors = timed_path.path_errors({"rise": 0.7, "fall": 0.8}, {"rise": 0.66, "fall": 0.88},
                                        {"rise": 0.6, "fall": 0.8})
        self.assertAlmostEqual(errors["sdf-rise"], 10.0)
        self.assertAlmostEqual(errors["sdf-fall"], 10.0)
        self.assertAlmostEqual(errors["rise"], 100.0 * 0.1 / 0.6)
        self.assertAlmostEqual(errors["fall"], 0.0)

    def test_unequal_errors_give_one_worst_and_verdict_in_both_orders(self):
        for errors in ([3.0, -8.0], [-8.0, 3.0]):
            self.assertEqual(timed_path.worst(errors), -8.0)
            self.assertTrue(timed_path.judge(errors))
        for errors in ([12.0, -5.0], [-5.0, 12.0]):
            self.assertEqual(timed_path.worst(errors), 12.0)
            self.assertFalse(timed_path.judge(errors))
        with self.assertRaises(CheckError):
            timed_path.worst([])

    def test_a_zero_ngspice_delay_fails(self):
        with self.assertRaises(CheckError):
            timed_path.error_percent(0.5, 0.0)


class StaReportTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.path = timed_path.read_path(PATH_FILE)
        self.senses = timed_path.stage_senses(self.path, made_up_library())
        self.log = (CASES / "sta-report.txt").read_text()

    def parse(self, log):
        return timed_path.parse_sta_log(log, self.path, self.senses, "test")

    def test_the_report_gives_both_arrivals(self):
        arrivals = self.parse(self.log)
        self.assertEqual((arrivals["rise"], arrivals["fall"]), (0.7298, 0.8251))
        self.assertEqual((arrivals["sdf-rise"], arrivals["sdf-fall"]), (0.7296, 0.8249))

    def test_a_missing_report_fails(self):
        with self.assertRaises(CheckError):
            self.parse("")
        start = self.log.index("timed-path: begin fall")
        end = self.log.index("timed-path: end fall") + len("timed-path: end fall\n")
        with self.assertRaises(CheckError):
            self.parse(self.log[:start] + self.log[end:])
        with self.assertRaises(CheckError):
            self.parse(self.log.replace("timed-path: done\n", ""))
        with self.assertRaises(CheckError):
            self.parse(self.log.replace("timed-path: end rise\n", ""))

    def test_a_garbled_arrival_fails(self):
        with self.assertRaises(CheckError):
            self.parse(self.log.replace("0.7298   data arrival time", "0.72x8   data arrival time", 1))
        with self.assertRaises(CheckError):
            self.parse(self.log.replace("0.7298   data arrival time", "0.7298   data arrival time\n"
                                        "                                 0.7298   data arrival time", 1))

    def test_a_report_without_one_edge_fails(self):
        start = self.log.index("timed-path: begin fall") + len("timed-path: begin fall\n")
        end = self.log.index("timed-path: end fall")
        with self.assertRaises(CheckError):
            self.parse(self.log[:start] + "No paths found.\n" + self.log[end:])

    def test_a_path_through_a_forbidden_sense_fails(self):
        flipped = self.log.replace("0.1759    0.1759 ^ stage1/Y", "0.1759    0.1759 v stage1/Y", 1)
        self.assertNotEqual(flipped, self.log)
        with self.assertRaises(CheckError) as caught:
            self.parse(flipped)
        self.assertIn("stage1/Yv", str(caught.exception))

    def test_a_warning_or_error_line_fails(self):
        for line in ("Warning: path.spef line 12, pin stage9/A not found.",
                     "Error: timed_path.tcl: TIMED_PATH_SPEF is not set"):
            with self.assertRaises(CheckError):
                self.parse(line + "\n" + self.log)

    def test_the_sdf_annotates_every_arc_of_the_path(self):
        self.parse(self.log)
        arcs = timed_path.path_arcs(self.path)
        self.assertEqual(len(arcs), 11)
        self.assertEqual(arcs[0], ("primary input net", "in", "stage1/A"))
        self.assertEqual(arcs[-2:], [("delay", "stage5/B", "stage5/Y"), ("primary output net", "stage5/Y", "out")])

    def test_an_unannotated_arc_of_the_path_fails_and_is_named(self):
        # The first and last wires, a cell arc inside and the last one, a wire inside and a conditioned arc
        for line, kind, name in (
                (" primary input net  in -> stage1/A ", "net arcs from primary inputs", "wire arc in -> stage1/A"),
                (" delay              stage2/A -> stage2/Y ", "cell arcs", "cell arc stage2/A -> stage2/Y"),
                (" internal net       stage2/Y -> stage3/A ", "internal net arcs", "wire arc stage2/Y -> stage3/A"),
                (" delay              stage5/B -> stage5/Y ", "cell arcs", "cell arc stage5/B -> stage5/Y"),
                (" primary output net stage5/Y -> out ", "net arcs to primary outputs", "wire arc stage5/Y -> out"),
                (" delay              stage1/A -> stage1/Y B == 1'b0", "cell arcs",
                 "cell arc stage1/A -> stage1/Y under B == 1'b0")):
            with self.assertRaises(CheckError, msg=name) as caught:
                self.parse(unannotate(self.log, line, kind))
            self.assertIn(f"leaves 1 arc of the path unannotated: {name}", str(caught.exception))

    def test_two_unannotated_arcs_are_both_named(self):
        log = unannotate(self.log, " delay              stage2/A -> stage2/Y ", "cell arcs")
        log = unannotate(log, " internal net       stage4/Y -> stage5/B ", "internal net arcs")
        with self.assertRaises(CheckError) as caught:
            self.parse(log)
        self.assertIn("leaves 2 arcs of the path unannotated: cell arc stage2/A -> stage2/Y, wire arc "
                      "stage4/Y -> stage5/B", str(caught.exception))

    def test_an_unannotated_arc_off_the_path_passes(self):
        # Stage 1's B input is tied, so its arcs carry no part of the path
        log = unannotate(self.log, " delay              stage1/B -> stage1/Y A == 1'b1", "cell arcs")
        self.assertIn("cell arcs                            13          12           1", log)
        self.assertEqual(self.parse(log)["sdf-rise"], 0.7296)

    def test_a_missing_annotation_report_fails(self):
        start = self.log.index("timed-path: begin annotation")
        end = self.log.index("timed-path: end annotation") + len("timed-path: end annotation\n")
        table = "cell arcs                            13          13           0\n"
        for broken in (self.log[:start] + self.log[end:], self.log.replace("Unannotated Arcs\n", ""),
                       self.log.replace("\nAnnotated Arcs\n", "\n"), self.log.replace(table, ""),
                       re.sub(r"^\s+19\s+19\s+0\n", "", self.log, flags=re.M),
                       re.sub(r"^Delay type.*\n", "", self.log, flags=re.M),
                       self.log[:start + len("timed-path: begin annotation\n")]
                       + self.log[self.log.index("timed-path: end annotation"):]):
            self.assertNotEqual(broken, self.log)
            with self.assertRaises(CheckError):
                self.parse(broken)

    def test_a_garbled_annotation_report_fails(self):
        arc = " delay              stage2/A -> stage2/Y \n"
        counts = "cell arcs                            13          13           0"
        for garbled in (self.log.replace("stage2/A -> stage2/Y", "stage2/A => stage2/Y", 1),
                        self.log.replace(arc, ""),
                        self.log.replace(arc, arc + arc),
                        self.log.replace(counts, "cell arcs                            13          12           0"),
                        self.log.replace(counts, "cell arcs                            13          1x           0"),
                        self.log.replace(counts, counts + "\n" + counts),
                        re.sub(r"^(\s+)19(\s+)19(\s+)0$", r"\g<1>20\g<2>19\g<3>0", self.log, flags=re.M),
                        self.log.replace(" primary input net  in", " primary inlet net  in"),
                        self.log.replace("Unannotated Arcs\n", "Unannotated Arcs\nNo arcs.\n"),
                        self.log.replace("Annotated Arcs\n", "Annotated Arcs\n (truncated)\n", 1)):
            self.assertNotEqual(garbled, self.log)
            with self.assertRaises(CheckError):
                self.parse(garbled)

    def test_a_path_arc_in_neither_list_fails(self):
        log = self.log.replace(" delay              stage2/A -> stage2/Y \n", "")
        log = log.replace("cell arcs                            13          13           0",
                          "cell arcs                            12          12           0")
        log = re.sub(r"^(\s+)19(\s+)19(\s+)0$", r"\g<1>18\g<2>18\g<3>0", log, flags=re.M)
        with self.assertRaises(CheckError) as caught:
            self.parse(log)
        self.assertIn("lists no cell arc stage2/A -> stage2/Y", str(caught.exception))


class SpiceLogTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)

    def parse(self, log):
        return timed_path.parse_spice_log(log, 1.8, True, "test")

    def test_the_log_gives_both_delays(self):
        delays = self.parse(SPICE_LOG)
        self.assertAlmostEqual(delays["rise"], 0.7560725)
        self.assertAlmostEqual(delays["fall"], 0.9029095)

    def test_a_missing_measurement_fails(self):
        for name in timed_path.MEASUREMENTS:
            log = "\n".join(line for line in SPICE_LOG.splitlines() if not line.startswith(name))
            with self.assertRaises(CheckError):
                self.parse(log)

    def test_a_failed_measurement_fails(self):
        failed = SPICE_LOG.replace(
            "delay_rise          =  7.560725e-10 targ=  1.039406e-09 trig=  2.833333e-10\n",
            "Error: measure  delay_rise  trig(TARG) : out of interval\n"
            " .meas tran delay_rise trig v(in) val=0.9 rise=1 targ v(out) val=5 td=2e-10 rise=1 failed!\n")
        with self.assertRaises(CheckError):
            self.parse(failed)
        with self.assertRaises(CheckError):
            self.parse(SPICE_LOG.replace("=  9.029095e-10", "= failed"))

    def test_a_duplicate_or_garbled_measurement_fails(self):
        with self.assertRaises(CheckError):
            self.parse(SPICE_LOG + "delay_fall          =  9.1e-10\n")
        with self.assertRaises(CheckError):
            self.parse(SPICE_LOG.replace("7.560725e-10", "7.56O725e-10"))
        with self.assertRaises(CheckError):
            self.parse(SPICE_LOG.replace("7.560725e-10", "nan"))

    def test_an_unsettled_output_fails(self):
        with self.assertRaises(CheckError):
            self.parse(SPICE_LOG.replace("level_between       =  1.799961e+00", "level_between       =  1.70e+00"))
        with self.assertRaises(CheckError):
            timed_path.parse_spice_log(SPICE_LOG, 1.8, False, "test")

    def test_a_missing_tool_fails(self):
        folder = Path(tempfile.mkdtemp())
        saved = os.environ["PATH"]
        try:
            os.environ["PATH"] = str(folder)
            with self.assertRaises(CheckError) as caught:
                timed_path.run_spice(folder, "* empty\n.end\n", 1.8, True)
            self.assertIn("not installed", str(caught.exception))
            with self.assertRaises(CheckError) as caught:
                timed_path.run_sta(folder, made_up_library(), timed_path.read_path(PATH_FILE), [], folder / "x.tcl",
                                   0.1)
            self.assertIn("not installed", str(caught.exception))
        finally:
            os.environ["PATH"] = saved
            shutil.rmtree(folder)


def made_up_netlists(library):
    """Netlists of the three cells, one resistor each, never simulated"""
    folder = Path(tempfile.mkdtemp())
    try:
        netlists = {}
        for cell, (_, inputs) in FUNCTIONS.items():
            name = library.cell_name(cell)
            ports = " ".join(inputs + ["VGND", "VNB", "VPB", "VPWR", "Y"])
            (folder / f"{name}.spice").write_text(f".subckt {name} {ports}\nr0 Y VGND 1k\n.ends\n")
            netlists[name] = timed_path.read_netlist(folder / f"{name}.spice", name)
    finally:
        shutil.rmtree(folder)
    return netlists


class WriterTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.path = timed_path.read_path(PATH_FILE)
        self.library = made_up_library()

    def test_the_path_has_both_xnor2_senses(self):
        senses = timed_path.stage_senses(self.path, self.library)
        xnor = [sense for stage, sense in zip(self.path.stages, senses) if stage.cell == "xnor2_1"]
        self.assertEqual(sorted(xnor), [False, True])
        self.assertEqual(len(self.path.stages), 5)

    def test_the_spef_carries_the_rc_of_the_path_file(self):
        totals = spef_totals(timed_path.spef_text(self.path, self.library))
        self.assertEqual(sorted(totals), ["n1", "n2", "n3", "n4", "out"])
        for net, total in totals.items():
            self.assertAlmostEqual(total["ohm"], sum(self.path.segments_ohm), msg=net)
            self.assertAlmostEqual(total["ff"], sum(self.path.nodes_ff), msg=net)
            self.assertAlmostEqual(total["declared_ff"], sum(self.path.nodes_ff), msg=net)
        self.assertGreaterEqual(sum(self.path.segments_ohm), 50)
        self.assertGreaterEqual(sum(self.path.nodes_ff), 3)
        self.assertEqual(totals["n1"]["conn"], [("*I", "stage1:Y", "O"), ("*I", "stage2:A", "I")])
        self.assertEqual(totals["n4"]["conn"], [("*I", "stage4:Y", "O"), ("*I", "stage5:B", "I")])
        self.assertEqual(totals["out"]["conn"], [("*I", "stage5:Y", "O"), ("*P", "out", "O")])

    def test_the_verilog_ties_the_xnor2_inputs(self):
        text = timed_path.verilog_text(self.path, self.library)
        instances = dict(re.findall(r"^\s*sky130_fd_sc_hd__\w+ (stage\d) \((.*)\);$", text, re.M))
        self.assertIn(".B(1'b1)", instances["stage1"])
        self.assertIn(".A(in)", instances["stage1"])
        self.assertIn(".B(1'b0)", instances["stage4"])
        self.assertIn(".A(n3)", instances["stage4"])
        self.assertIn("sky130_fd_sc_hd__xnor2_1 stage1 ", text)
        self.assertIn("sky130_fd_sc_hd__xnor2_1 stage4 ", text)

    def test_the_deck_carries_the_rc_and_ties_of_the_spef(self):
        netlists = made_up_netlists(self.library)
        corner = {"models": "/made/up/models.lib", "section": "tt", "temp": 25.0, "vdd": 1.8}
        template = (SOURCE / "decks/path.sp").read_text()
        senses = timed_path.stage_senses(self.path, self.library)
        deck = timed_path.render_deck(template, self.path, self.library, netlists, corner, senses, 0.1)
        ohm = sum(float(words[3]) for words in map(str.split, deck.splitlines()) if words and words[0].startswith("rn"))
        ohm += sum(float(words[3]) for words in map(str.split, deck.splitlines()) if words and words[0].startswith("rout"))
        farad = sum(float(words[3]) for words in map(str.split, deck.splitlines())
                    if words and re.match(r"c(n\d|out)_", words[0]))
        self.assertAlmostEqual(ohm, 5 * sum(self.path.segments_ohm))
        self.assertAlmostEqual(farad * 1e15, 5 * sum(self.path.nodes_ff))
        self.assertIn("xstage1 in VPWR VGND VNB VPB VPWR n1_drive sky130_fd_sc_hd__xnor2_1", deck)
        self.assertIn("xstage4 n3 VGND VGND VNB VPB VPWR n4_drive sky130_fd_sc_hd__xnor2_1", deck)
        self.assertIn("cload out 0 1e-14", deck)
        self.assertIn("set num_threads=1", deck)
        self.assertEqual(deck.count(".subckt sky130_fd_sc_hd__xnor2_1"), 1)
        self.assertNotIn(".include", deck)
        self.assertIn("pwl(0 0 2e-10 0 3.66666667e-10 1.8 ", deck)

    def test_an_untied_input_or_a_wrong_tie_fails(self):
        self.path.stages[2].ties = {}
        with self.assertRaises(CheckError):
            timed_path.stage_senses(self.path, self.library)
        self.path.stages[2].ties = {"B": "VGND"}
        with self.assertRaises(CheckError):
            timed_path.stage_senses(self.path, self.library)

    def test_a_garbled_path_file_fails(self):
        folder = Path(tempfile.mkdtemp())
        try:
            text = PATH_FILE.read_text()
            for garbled in (text.replace("nodes_ff = [1.0, 2.0, 2.0, 1.0]", "nodes_ff = [1.0, 2.0]"),
                            text.replace("load_ff = 10.0", "load_ff = -1.0"),
                            text.replace('ties = { B = "VPWR" }', 'ties = { B = "VDD" }', 1),
                            text.replace("input_slews_ns = [0.1]", "input_slews_ns = [\"fast\"]"),
                            text.replace("input_slews_ns = [0.1]", "input_slews_ns = []"),
                            text.replace("input_slews_ns = [0.1]", "input_slews_ns = [0.1, 0.1]"),
                            text.replace("input_slews_ns = [0.1]", "input_slews_ns = 0.1"),
                            text + "\n[[branch]]\n",
                            text + '\n[[branch]]\n[[branch.stage]]\ncell = "inv_1"\ninput = "A"\noutput = "Y"\n'
                                   'ties = {}\n',
                            text + "[[stage\n"):
                (folder / "path.toml").write_text(garbled)
                with self.assertRaises(CheckError):
                    timed_path.read_path(folder / "path.toml")
            with self.assertRaises(CheckError):
                timed_path.read_path(folder / "absent.toml")
        finally:
            shutil.rmtree(folder)

    def test_the_reports_print_the_path_sigma_or_no_lvf(self):
        delays = {"rise": 0.7, "fall": 0.8}
        inside = {"rise": 1.0, "fall": -1.0, "sdf-rise": 1.0, "sdf-fall": -1.0}
        figures = {edge: timed_path.PathSigma(0.0261, 0.7318, 0.8101, 0.02609, [], []) for edge in ("rise", "fall")}
        partial = {edge: timed_path.PathSigma(None, 0.7318, None, None, [], [], [(2, "inv_1")])
                   for edge in ("rise", "fall")}

        def result(**fields):
            return timed_path.Result("hd", "coupled", "tt_025C_1v80", sta=dict(delays), sdf=dict(delays),
                                     spice=dict(delays), errors=dict(inside), **fields)

        results = [result(lvf=False), result(lvf=True, sigma=figures, uncovered={"rise": [], "fall": []}),
                   result(lvf=True, sigma=figures, sigma_reason="rise path sigma 0.026100 ns against 0.013050 ns "
                          "from the hand calculation"),
                   result(lvf=True, sigma_reason="OpenSTA exited with status 1"),
                   result(lvf=True, sigma=partial, uncovered={"rise": [(2, "inv_1")], "fall": [(2, "inv_1")]})]
        self.assertEqual([item.passed for item in results], [True, True, False, False, True])
        folder = Path(tempfile.mkdtemp())
        try:
            timed_path.write_csv(folder / "paths.csv", results)
            timed_path.write_markdown(folder / "paths.md", results, "test", "scripts/timed_path.py", 1.0)
            with (folder / "paths.csv").open() as stream:
                rows = list(csv.DictReader(stream))
            markdown = (folder / "paths.md").read_text()
            self.assertEqual(sorted(path.name for path in folder.iterdir()), ["paths.csv", "paths.md"])
        finally:
            shutil.rmtree(folder)
        self.assertEqual(list(rows[0]), timed_path.COLUMNS)
        self.assertEqual((rows[0]["sigma_rise_ns"], rows[0]["sigma_fall_ns"]), ("no LVF", "no LVF"))
        self.assertEqual((rows[0]["hand_sigma_rise_ns"], rows[0]["quantile_rise_ns"], rows[0]["pocv_mean_fall_ns"]),
                         ("", "", ""))
        self.assertEqual((rows[0]["pocv_minus_sta_rise_ns"], rows[0]["pocv_minus_sta_fall_percent"]), ("", ""))
        self.assertEqual((rows[1]["sigma_rise_ns"], rows[1]["hand_sigma_fall_ns"]), ("0.026100", "0.026090"))
        self.assertEqual((rows[1]["pocv_mean_rise_ns"], rows[1]["quantile_fall_ns"], rows[1]["verdict"]),
                         ("0.731800", "0.810100", "pass"))
        self.assertEqual((rows[1]["pocv_minus_sta_rise_ns"], rows[1]["pocv_minus_sta_rise_percent"]),
                         ("0.031800", "4.54"))
        self.assertEqual(rows[1]["reason"], "")
        self.assertEqual(rows[2]["verdict"], "fail")
        self.assertIn("path sigma: rise path sigma", rows[2]["reason"])
        self.assertEqual((rows[3]["sigma_rise_ns"], rows[3]["verdict"]), ("", "fail"))

        # Give no sigma where a stage carries no LVF, but the mean arrival and the reason
        for column in ("sigma_rise_ns", "sigma_fall_ns", "quantile_rise_ns", "quantile_fall_ns",
                       "hand_sigma_rise_ns", "hand_sigma_fall_ns"):
            self.assertEqual(rows[4][column], "", column)
        self.assertEqual((rows[4]["pocv_mean_fall_ns"], rows[4]["pocv_minus_sta_fall_ns"]),
                         ("0.731800", "-0.068200"))
        self.assertEqual((rows[4]["verdict"], rows[4]["reason"]),
                         ("pass", "no path sigma: stage 2 (inv_1) carries no LVF"))
        self.assertIn("| 700.0 | no LVF | 700.0 |", markdown)
        self.assertIn("| 700.0 | 26.10 | 700.0 |", markdown)
        self.assertIn("| 700.0 | partial LVF | 700.0 |", markdown)
        self.assertIn("| pass; no path sigma: stage 2 (inv_1) carries no LVF |", markdown)
        self.assertIn("fail: path sigma: OpenSTA exited", markdown)
        self.assertIn("| 731.8 | +31.8 | +4.54% | 731.8 | -68.2 | -8.53% |", markdown)
        self.assertIn("| hd | coupled | tt_025C_1v80 |  |  |  |  |  |  |", markdown)
        self.assertNotIn("No library of this run carries LVF", markdown)

    def test_the_load_difference_keeps_its_sign(self):
        sigma = {edge: timed_path.PathSigma(0.01, 0.75, 0.78, 0.01, [], []) for edge in ("rise", "fall")}
        result = timed_path.Result("hd", "coupled", "tt_025C_1v80", sta={"rise": 0.70, "fall": 0.80}, lvf=True,
                                   sigma=sigma)
        rise, fall = timed_path.mean_difference(result, "rise"), timed_path.mean_difference(result, "fall")
        self.assertAlmostEqual(rise[0], 0.05)
        self.assertAlmostEqual(rise[1], 100 * 0.05 / 0.70)
        self.assertAlmostEqual(fall[0], -0.05)
        self.assertAlmostEqual(fall[1], -100 * 0.05 / 0.80)
        self.assertIsNone(timed_path.mean_difference(timed_path.Result("hd", "coupled", "tt_025C_1v80",
                                                                       lvf=True, sigma=sigma), "rise"))

    def test_a_run_without_lvf_says_that_no_pocv_run_was_made(self):
        delays = {"rise": 0.7, "fall": 0.8}
        result = timed_path.Result("hd", "plain", "tt_025C_1v80", sta=dict(delays), sdf=dict(delays),
                                   spice=dict(delays), errors={"rise": 0.0, "fall": 0.0, "sdf-rise": 0.0,
                                                               "sdf-fall": 0.0}, lvf=False)
        folder = Path(tempfile.mkdtemp())
        try:
            timed_path.write_markdown(folder / "paths.md", [result], "test", "scripts/timed_path.py", 0.0)
            markdown = (folder / "paths.md").read_text()
        finally:
            shutil.rmtree(folder)
        self.assertIn("No library of this run carries LVF tables, so no POCV run was made.", markdown)
        self.assertNotIn("| POCV mean rise, ps |", markdown)

    def test_stages_without_lvf_are_named_once_or_per_edge(self):
        result = timed_path.Result("hd", "coupled", "tt_025C_1v80", lvf=True)
        result.uncovered = {"rise": [(1, "xnor2_1")], "fall": [(1, "xnor2_1")]}
        self.assertEqual(result.sigma_note, "no path sigma: stage 1 (xnor2_1) carries no LVF")
        result.uncovered = {"rise": [(2, "inv_1"), (3, "nand2_1")], "fall": [(2, "inv_1"), (3, "nand2_1")]}
        self.assertEqual(result.sigma_note, "no path sigma: stages 2 (inv_1) and 3 (nand2_1) carry no LVF")
        result.uncovered = {"rise": [(2, "inv_1"), (3, "nand2_1"), (5, "nand2_1")],
                            "fall": [(2, "inv_1"), (3, "nand2_1"), (5, "nand2_1")]}
        self.assertEqual(result.sigma_note,
                         "no path sigma: stages 2 (inv_1), 3 (nand2_1) and 5 (nand2_1) carry no LVF")
        result.uncovered = {"rise": [], "fall": [(5, "nand2_1")]}
        self.assertEqual(result.sigma_note, "no fall path sigma: stage 5 (nand2_1) carries no LVF")
        result.uncovered = {"rise": [(1, "xnor2_1")], "fall": [(5, "nand2_1")]}
        self.assertEqual(result.sigma_note, "no rise path sigma: stage 1 (xnor2_1) carries no LVF; "
                                            "no fall path sigma: stage 5 (nand2_1) carries no LVF")
        result.uncovered = {"rise": [], "fall": []}
        self.assertEqual(result.sigma_note, "")

    def test_library_names_follow_the_build_layout(self):
        self.assertEqual(timed_path.library_key("build/lib/hdll/grounded/sky130_fd_sc_hdll__ss_n40C_1v44.lib"),
                         ("hdll", "grounded", "ss_n40C_1v44"))
        for wrong in ("build/lib/hd/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib",
                      "lib/sky130_fd_sc_hd__tt_025C_1v80.merged.lib"):
            with self.assertRaises(CheckError):
                timed_path.library_key(wrong)


class OneStageWriterTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.path = timed_path.read_path(ONE_STAGE_FILE)
        self.library = made_up_library()

    def test_the_path_is_one_inverter_with_two_branches_and_no_wire(self):
        self.assertEqual([(stage.cell, stage.input) for stage in self.path.stages], [("inv_1", "A")])
        self.assertEqual([[stage.cell for stage in branch] for branch in self.path.branches],
                         [["inv_1", "inv_1"], ["nand2_1", "inv_1"]])
        self.assertEqual(self.path.branches[1][0].ties, {"B": "VPWR"})
        self.assertEqual((self.path.segments_ohm, self.path.nodes_ff, self.path.load_ff), ([], [], 0.0))
        self.assertEqual(self.path.input_slews_ns, [0.5, 0.05])
        self.assertEqual(timed_path.stage_senses(self.path, self.library), [False])
        self.assertEqual(timed_path.wires(self.path, self.library), [])
        self.assertEqual(timed_path.describe_path(self.path),
                         "`one_stage`: 1 stage (inv_1 A), no wire, no load on the output port, whose net also "
                         "drives 2 branches off the path (inv_1 into inv_1, nand2_1 into inv_1), input slews 0.5 "
                         "and 0.05 ns.")
        self.assertEqual(timed_path.describe_path(timed_path.read_path(PATH_FILE)),
                         "`timed_path`: 5 stages (xnor2_1 A, inv_1 A, nand2_1 A, xnor2_1 A, nand2_1 B), a wire of "
                         "150 ohm and 6 fF on every stage output, 10 fF on the output port, input slew 0.1 ns.")

    def test_the_verilog_hangs_both_branches_on_the_output_net(self):
        text = timed_path.verilog_text(self.path, self.library)
        instances = dict(re.findall(r"^\s*sky130_fd_sc_hd__\w+ (\w+) \((.*)\);$", text, re.M))
        self.assertEqual(instances, {"stage1": ".A(a), .Y(y)", "branch1_s1_1": ".A(y), .Y(branch1_s1_n1)",
                                     "branch1_s1_2": ".A(branch1_s1_n1), .Y(branch1_s1_n2)",
                                     "branch2_s1_1": ".A(y), .B(1'b1), .Y(branch2_s1_n1)",
                                     "branch2_s1_2": ".A(branch2_s1_n1), .Y(branch2_s1_n2)"})
        self.assertIn("sky130_fd_sc_hd__nand2_1 branch2_s1_1 ", text)

    def test_the_deck_has_the_branches_and_no_wire_or_load(self):
        corner = {"models": "/made/up/models.lib", "section": "tt", "temp": 25.0, "vdd": 1.8}
        template = (SOURCE / "decks/path.sp").read_text()
        senses = timed_path.stage_senses(self.path, self.library)
        deck = timed_path.render_deck(template, self.path, self.library, made_up_netlists(self.library), corner,
                                      senses, 0.5)
        instances = [line for line in deck.splitlines() if line.startswith("x")]
        self.assertEqual(instances, ["xstage1 a VGND VNB VPB VPWR y sky130_fd_sc_hd__inv_1",
                                     "xbranch1_s1_1 y VGND VNB VPB VPWR branch1_s1_n1 sky130_fd_sc_hd__inv_1",
                                     "xbranch1_s1_2 branch1_s1_n1 VGND VNB VPB VPWR branch1_s1_n2 "
                                     "sky130_fd_sc_hd__inv_1",
                                     "xbranch2_s1_1 y VPWR VGND VNB VPB VPWR branch2_s1_n1 sky130_fd_sc_hd__nand2_1",
                                     "xbranch2_s1_2 branch2_s1_n1 VGND VNB VPB VPWR branch2_s1_n2 "
                                     "sky130_fd_sc_hd__inv_1"])
        body = deck[deck.index("* stages"):deck.index(".tran")]
        self.assertFalse([line for line in body.splitlines() if re.match(r"^[rc]", line)])
        self.assertIn("* wires\n* none\n", body)
        self.assertIn("* load\n* none\n", body)
        self.assertEqual(deck.count(".subckt sky130_fd_sc_hd__nand2_1"), 1)
        self.assertEqual(deck.count(".subckt sky130_fd_sc_hd__inv_1"), 1)
        self.assertNotIn(".subckt sky130_fd_sc_hd__xnor2_1", deck)

        # Ramp the full swing over the slew divided by 0.6, as the driver waveform of a 20% to 80% slew
        self.assertIn("pwl(0 0 2e-10 0 1.03333333e-09 1.8 ", deck)
        self.assertIn(".meas tran delay_rise trig v(a) val=0.9 rise=1 targ v(y) val=0.9 td=2e-10 fall=1", deck)

    def test_the_xnor_paths_load_two_b_pins_with_a_at_each_rail(self):
        for rail, path_file in XNOR_B_FILES.items():
            path = timed_path.read_path(path_file)
            self.assertEqual([(stage.cell, stage.input) for stage in path.stages], [("inv_1", "A")])
            self.assertEqual([[(stage.cell, stage.input, stage.ties) for stage in branch] for branch in path.branches],
                             [[("xnor2_1", "B", {"A": rail}), ("inv_1", "A", {})]] * 2)
            self.assertEqual((path.segments_ohm, path.load_ff, path.input_slews_ns), ([], 0.0, [0.5, 0.05]))
            self.assertEqual(timed_path.stage_senses(path, self.library), [False])

            # Tie A to the rail's constant in the Verilog and hang both B pins on the output net
            text = timed_path.verilog_text(path, self.library)
            constant = "1'b1" if rail == "VPWR" else "1'b0"
            for branch in (1, 2):
                self.assertIn(f"sky130_fd_sc_hd__xnor2_1 branch{branch}_s1_1 (.A({constant}), .B(y), "
                              f".Y(branch{branch}_s1_n1));", text)

    def test_a_branch_needs_a_path_without_wire_and_a_known_cell(self):
        folder = Path(tempfile.mkdtemp())
        try:
            text = ONE_STAGE_FILE.read_text()
            for garbled in ("[wire]\nsegments_ohm = [50.0]\nnodes_ff = [1.0, 1.0]\n\n" + text,
                            text.replace("load_ff = 0.0", "load_ff = -0.001"),
                            text.replace('ties = { B = "VPWR" }', 'ties = { B = "VDD" }'),
                            text.replace('[[branch.stage]]\ncell = "nand2_1"', '[[branch.stage]]\nkind = "nand2_1"')):
                self.assertNotEqual(garbled, text)
                (folder / "path.toml").write_text(garbled)
                with self.assertRaises(CheckError):
                    timed_path.read_path(folder / "path.toml")
        finally:
            shutil.rmtree(folder)

        # Refuse a branch cell that the library lacks or an untied branch input
        self.path.branches[1][0].cell = "nor2_1"
        with self.assertRaises(CheckError) as caught:
            timed_path.stage_senses(self.path, self.library)
        self.assertIn("nor2_1", str(caught.exception))
        self.path.branches[1][0].cell = "nand2_1"
        self.path.branches[1][0].ties = {}
        with self.assertRaises(CheckError) as caught:
            timed_path.stage_senses(self.path, self.library)
        self.assertIn("branch 2 stage 1", str(caught.exception))


class ChainWriterTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.library = made_up_library()

    def test_each_chain_has_eight_stages_with_branches_on_every_stage_output(self):
        for path_file, cell, copies, ties in ((INV_CHAIN_FILE, "inv_1", 3, {}),
                                              (NAND_CHAIN_FILE, "nand2_1", 2, {"B": "VPWR"})):
            path = timed_path.read_path(path_file)
            self.assertEqual([(stage.cell, stage.input, stage.ties) for stage in path.stages], [(cell, "A", ties)] * 8)
            self.assertEqual([[stage.cell for stage in branch] for branch in path.branches],
                             [[cell, "inv_1"]] * copies)
            self.assertEqual(path.branch_stages, [list(range(1, 9))] * copies)
            self.assertEqual((path.segments_ohm, path.load_ff, path.input_slews_ns), ([], 0.0, [0.5, 0.05]))

            # Count the input pins on each net: the next stage and the branches, or the branches alone on the port
            inputs, outputs = timed_path.stage_nets(path)
            pins = {net: inputs.count(net) for net in outputs}
            for _, _, net, _ in timed_path.branch_instances(path):
                pins[net] = pins.get(net, 0) + 1
            self.assertEqual([pins[net] for net in outputs], [copies + 1] * 7 + [copies])
        self.assertEqual(timed_path.describe_path(timed_path.read_path(NAND_CHAIN_FILE)),
                         "`nand_chain`: 8 stages (" + ", ".join(["nand2_1 A"] * 8) + "), no wire, no load on the "
                         "output port, 2 branches off the path on stage outputs (nand2_1 into inv_1 on every stage, "
                         "nand2_1 into inv_1 on every stage), input slews 0.5 and 0.05 ns.")

    def test_a_branch_on_one_inner_stage_gets_its_own_names(self):
        folder = Path(tempfile.mkdtemp())
        try:
            text = INV_CHAIN_FILE.read_text()
            (folder / "path.toml").write_text(text.replace("on_stages = [1, 2, 3, 4, 5, 6, 7, 8]", "on_stages = [3]", 1)
                                              .replace("on_stages = [1, 2, 3, 4, 5, 6, 7, 8]", "on_stages = [2, 8]"))
            path = timed_path.read_path(folder / "path.toml")
        finally:
            shutil.rmtree(folder)
        self.assertEqual(path.branch_stages, [[3], [2, 8], [2, 8]])
        instances = [(instance, net_in, net_out) for instance, _, net_in, net_out in timed_path.branch_instances(path)]
        self.assertEqual(instances[:4], [("branch1_s3_1", "n3", "branch1_s3_n1"),
                                         ("branch1_s3_2", "branch1_s3_n1", "branch1_s3_n2"),
                                         ("branch2_s2_1", "n2", "branch2_s2_n1"),
                                         ("branch2_s2_2", "branch2_s2_n1", "branch2_s2_n2")])
        self.assertEqual(instances[4][:2], ("branch2_s8_1", "y"))
        self.assertIn("(inv_1 into inv_1 on stage 3, inv_1 into inv_1 on stages 2 and 8, inv_1 into inv_1 on stages "
                      "2 and 8)", timed_path.describe_path(path))

        # Write the branch on the inner net into the Verilog and the deck
        verilog = timed_path.verilog_text(path, self.library)
        self.assertIn("sky130_fd_sc_hd__inv_1 branch1_s3_1 (.A(n3), .Y(branch1_s3_n1));", verilog)
        corner = {"models": "/made/up/models.lib", "section": "tt", "temp": 25.0, "vdd": 1.8}
        deck = timed_path.render_deck((SOURCE / "decks/path.sp").read_text(), path, self.library,
                                      made_up_netlists(self.library), corner,
                                      timed_path.stage_senses(path, self.library), 0.5)
        self.assertIn("\nxbranch1_s3_1 n3 VGND VNB VPB VPWR branch1_s3_n1 sky130_fd_sc_hd__inv_1\n", deck)
        self.assertEqual(len([line for line in deck.splitlines() if line.startswith("xbranch")]), 10)

    def test_a_garbled_list_of_branch_stages_fails(self):
        folder = Path(tempfile.mkdtemp())
        try:
            text = INV_CHAIN_FILE.read_text()
            for wrong in ("[0]", "[9]", "[1, 1]", "[]", '"1"', "[true]", "[1.5]", "8"):
                garbled = text.replace("on_stages = [1, 2, 3, 4, 5, 6, 7, 8]", f"on_stages = {wrong}", 1)
                self.assertNotEqual(garbled, text)
                (folder / "path.toml").write_text(garbled)
                with self.assertRaises(CheckError, msg=wrong) as caught:
                    timed_path.read_path(folder / "path.toml")
                self.assertIn("branch 1 needs on_stages", str(caught.exception))

            # Read the last stage, just inside the list's limit, and the first
            for right, numbers in (("[8]", [8]), ("[1]", [1])):
                (folder / "path.toml").write_text(text.replace("on_stages = [1, 2, 3, 4, 5, 6, 7, 8]",
                                                               f"on_stages = {right}", 1))
                self.assertEqual(timed_path.read_path(folder / "path.toml").branch_stages[0], numbers)
        finally:
            shutil.rmtree(folder)


class OpenStaTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        liberty = self.folder / "hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib"
        liberty.parent.mkdir(parents=True)
        liberty.write_text(tiny_liberty())
        self.library = timed_path.read_library(liberty)
        self.use_path(PATH_FILE)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def use_path(self, path_file):
        """Read a path file and write its Verilog, and its SPEF where it has wires"""
        self.path = timed_path.read_path(path_file)
        self.senses = timed_path.stage_senses(self.path, self.library)
        (self.folder / "path.v").write_text(timed_path.verilog_text(self.path, self.library))
        (self.folder / "path.spef").unlink(missing_ok=True)
        if self.path.segments_ohm:
            (self.folder / "path.spef").write_text(timed_path.spef_text(self.path, self.library))

    def run_sta(self):
        return timed_path.run_sta(self.folder, self.library, self.path, self.senses, SOURCE / "flow/timed_path.tcl",
                                  0.1)

    def test_opensta_times_the_allowed_senses_through_the_parasitics(self):
        # The cells add 0.59 ns through the allowed senses, and the five wires add a few ps
        arrivals = self.run_sta()
        for edge in ("rise", "fall"):
            self.assertGreater(arrivals[edge], 0.5900, edge)
            self.assertLess(arrivals[edge], 0.6000, edge)
        log = (self.folder / "sta.log").read_text()
        self.assertIn("stage1 A Y constant positive_unate B=1", log)
        self.assertIn("stage4 A Y constant negative_unate B=0", log)
        self.assertTrue((self.folder / "path.sdf").is_file())

    def test_the_sdf_reads_back_onto_the_conditioned_arcs(self):
        # Each xnor2 group carries its side state, so each IOPATH of the SDF has a COND and keeps its own delay
        (self.folder / "hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(tiny_liberty(conditions=True))
        self.library = timed_path.read_library(self.folder / "hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib")
        arrivals = self.run_sta()
        for edge in ("rise", "fall"):
            self.assertAlmostEqual(arrivals[f"sdf-{edge}"], arrivals[edge], delta=0.0005, msg=edge)

    def test_the_sdf_of_unconditioned_arcs_moves_the_arrival(self):
        # Without conditions the read-back puts the last IOPATH of A to Y on both senses, 0.2 ns slower here
        arrivals = self.run_sta()
        for edge in ("rise", "fall"):
            self.assertGreater(arrivals[f"sdf-{edge}"], arrivals[edge] + 0.1, edge)

    def test_a_broken_spef_fails(self):
        spef = self.folder / "path.spef"
        spef.write_text(spef.read_text().replace("*I stage2:A I", "*I stage9:A I"))
        with self.assertRaises(CheckError):
            self.run_sta()

    def test_opensta_loads_the_inverter_with_both_receiver_pins_and_no_spef(self):
        # Each receiver pin of the made-up library is 2 fF and the inverter's flat delay 50 ps
        self.use_path(ONE_STAGE_FILE)
        arrivals = timed_path.run_sta(self.folder, self.library, self.path, self.senses,
                                      SOURCE / "flow/timed_path.tcl", 0.5)
        self.assertEqual(arrivals, {"rise": 0.05, "fall": 0.05, "sdf-rise": 0.05, "sdf-fall": 0.05})
        log = (self.folder / "sta.log").read_text()
        self.assertRegex(log, r"(?m)^\s+0\.0040\s+\S+\s+0\.0500\s+0\.0500 v stage1/Y ")
        self.assertRegex(log, r"(?m)^\s+0\.5000\s+0\.0000\s+0\.0000 \^ stage1/A ")
        self.assertIn(" internal net       stage1/Y -> branch2_s1_1/A", log)
        self.assertEqual(len(timed_path.path_arcs(self.path)), 3)
        self.assertFalse((self.folder / "path.spef").exists())

    def test_a_path_with_wires_and_no_spef_fails(self):
        (self.folder / "path.spef").unlink()
        with self.assertRaises(CheckError):
            self.run_sta()
        self.assertIn("path.spef cannot be read", (self.folder / "sta.log").read_text())


class SdfAnnotationTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        self.path = timed_path.read_path(PATH_FILE)
        self.library = write_library(self.folder, SIGMA_LIBRARY.read_text())
        self.senses = timed_path.stage_senses(self.path, self.library)
        (self.folder / "path.v").write_text(timed_path.verilog_text(self.path, self.library))
        (self.folder / "path.spef").write_text(timed_path.spef_text(self.path, self.library))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_sta(self, sdf=None):
        """Arrivals of the script as it stands, or of one that reads back the SDF given in place of its own"""
        script = SOURCE / "flow/timed_path.tcl"
        if sdf:
            text = script.read_text()
            self.assertIn("    read_sdf $sdf\n", text)
            script = self.folder / "given_sdf.tcl"
            script.write_text(text.replace("    read_sdf $sdf\n", f"    read_sdf {{{sdf}}}\n"))
        return timed_path.run_sta(self.folder, self.library, self.path, self.senses, script, 0.1)

    def test_the_written_sdf_annotates_the_whole_path(self):
        arrivals = self.run_sta()
        self.assertAlmostEqual(arrivals["sdf-rise"], arrivals["rise"], delta=0.0005)
        log = (self.folder / "sta.log").read_text()
        self.assertIn("cell arcs                            13          13           0", log)

    def test_an_sdf_without_one_iopath_fails_and_names_the_arc(self):
        with self.assertRaises(CheckError) as caught:
            self.run_sta(CASES / "path-without-stage2-iopath.sdf")
        self.assertIn("leaves 1 arc of the path unannotated: cell arc stage2/A -> stage2/Y", str(caught.exception))

        # Show that the arrivals alone pass, because the arc keeps its Liberty delay
        found = timed_path.sections((self.folder / "sta.log").read_text(), "test")
        for edge in ("rise", "fall"):
            before, after = (timed_path.parse_path_report(found[name], self.path, self.senses, edge == "rise", name)
                             for name in (edge, f"sdf-{edge}"))
            self.assertAlmostEqual(after, before, delta=0.0005, msg=edge)

    def test_an_sdf_without_one_wire_fails_and_names_it(self):
        self.run_sta()
        line = "    (INTERCONNECT stage4/Y stage5/B (0.0008::0.0008) (0.0008::0.0008))\n"
        text = (self.folder / "path.sdf").read_text()
        self.assertIn(line, text)
        (self.folder / "without_wire.sdf").write_text(text.replace(line, ""))
        with self.assertRaises(CheckError) as caught:
            self.run_sta(self.folder / "without_wire.sdf")
        self.assertIn("leaves 1 arc of the path unannotated: wire arc stage4/Y -> stage5/B", str(caught.exception))


class InterpolationTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        # Every corner of every cell differs, and the values are not bilinear over the table
        self.table = timed_path.SigmaTable([0.1, 0.2, 0.4], [0.01, 0.02, 0.05],
                                           [[1.0, 2.0, 4.0], [3.0, 5.0, 11.0], [6.0, 9.0, 20.0]])

    def test_grid_points_give_their_entries(self):
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.1, 0.01), 1.0)
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.2, 0.05), 11.0)
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.4, 0.02), 9.0)
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.4, 0.05), 20.0)

    def test_off_grid_in_both_axes(self):
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.15, 0.015), 2.75)
        # Unequal weights on the two axes, so a transposed table or swapped weights gives 15.7
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.35, 0.044), 15.8)

    def test_the_last_interval(self):
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.3, 0.035), 11.25)
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.3999, 0.0499),
                               0.0005 * 0.0033333 * 5 + 0.9995 * 0.0033333 * 9 + 0.9995 * 0.9966667 * 20
                               + 0.0005 * 0.9966667 * 11, places=4)

    def test_points_outside_extrapolate_from_the_end_intervals(self):
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.6, 0.08), 45.0)
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.05, 0.005), -0.25)
        self.assertAlmostEqual(timed_path.interpolate(self.table, 0.6, 0.015), 2 * 0.5 * 6 + 2 * 0.5 * 9
                               - 0.5 * 3 - 0.5 * 5)

    def test_a_single_point_axis_holds_its_value(self):
        table = timed_path.SigmaTable([0.1], [0.01, 0.02], [[1.0, 3.0]])
        self.assertAlmostEqual(timed_path.interpolate(table, 5.0, 0.015), 2.0)
        self.assertAlmostEqual(timed_path.interpolate(table, 0.0, 0.03), 5.0)

    def test_the_tolerance_just_inside_and_just_past(self):
        for hand, reported, inside in ((0.02, 0.0202, True), (0.02, 0.0198, True), (0.02, 0.020203, False),
                                       (0.02, 0.019797, False), (0.0, 0.0000019, True), (0.0, 0.0000021, False)):
            self.assertEqual(timed_path.within(hand, reported), inside, (hand, reported))


class SigmaLibraryTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        self.text = SIGMA_LIBRARY.read_text()
        self.path = timed_path.read_path(PATH_FILE)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_every_timing_group_carries_eight_sigma_tables_on_the_corners_of_its_axes(self):
        library = write_library(self.folder, self.text)
        self.assertTrue(library.lvf)
        self.assertIn("made up", self.text.splitlines()[0])
        for name, cell in library.cells.items():
            self.assertTrue(cell.timings, name)
            for timing in cell.timings:
                self.assertEqual(len(timing.sigma), 8, name)
                for (kind, sigma_type), table in timing.sigma.items():
                    self.assertEqual((len(table.index_1), len(table.index_2)), (4, 4))
                    self.assertEqual(len({value for row in table.values for value in row}), 16)
                    if kind.startswith("cell_"):
                        self.assertIn(table.index_1[0], cell.slews)
                        self.assertIn(table.index_1[-1], cell.slews)
                early, late = timing.sigma[("cell_rise", "early")], timing.sigma[("cell_rise", "late")]
                self.assertTrue(all(low < high for low_row, high_row in zip(early.values, late.values)
                                    for low, high in zip(low_row, high_row)))

    def test_a_library_without_sigma_groups_has_no_lvf(self):
        library = write_library(self.folder, strip_sigma(self.text))
        self.assertFalse(library.lvf)
        self.assertTrue(write_library(self.folder, strip_sigma(self.text, keep=("xnor2_1",))).lvf)

    def test_a_garbled_sigma_table_fails(self):
        first = self.text.index('sigma_type : "late"')
        for garbled in (self.text.replace('sigma_type : "late"', 'sigma_type : "typical"', 1),
                        self.text[:first] + self.text[first:].replace('values ("', 'values ("0.1, ', 1),
                        self.text[:first] + self.text[first:].replace('index_1 ("0.01, ', 'index_1 ("0.2, ', 1),
                        self.text[:first] + self.text[first:].replace('index_2 ("', 'index_2 ("x', 1),
                        self.text.replace('sigma_type : "early"', 'sigma_type : "late"', 1)):
            self.assertNotEqual(garbled, self.text)
            with self.assertRaises(CheckError):
                write_library(self.folder, garbled)

    def test_each_stage_takes_the_group_of_its_ties(self):
        library = write_library(self.folder, self.text)
        senses = timed_path.stage_senses(self.path, library)
        first = timed_path.stage_timing(library, self.path.stages[0], senses[0], 1)
        fourth = timed_path.stage_timing(library, self.path.stages[3], senses[3], 4)
        self.assertEqual((first.sense, first.when), ("positive_unate", "B"))
        self.assertEqual((fourth.sense, fourth.when), ("negative_unate", "!B"))
        last = timed_path.stage_timing(library, self.path.stages[4], senses[4], 5)
        self.assertEqual((last.related_pin, last.sense), ("B", "negative_unate"))
        with self.assertRaises(CheckError):
            timed_path.stage_timing(library, self.path.stages[0], not senses[0], 1)

    def test_a_standard_deviation_group_comes_ahead_of_the_late_sigma(self):
        library = write_library(self.folder, self.text)
        timing = library.cells["sky130_fd_sc_hd__inv_1"].timings[0]
        late = timed_path.stage_sigma(timing, True, 0.1, 0.01)
        timing.sigma[("cell_rise", "std_dev")] = timed_path.SigmaTable([0.01, 1.5], [0.0005, 0.2],
                                                                       [[0.05, 0.05], [0.05, 0.05]])
        self.assertAlmostEqual(timed_path.stage_sigma(timing, True, 0.1, 0.01), 0.05)
        self.assertNotAlmostEqual(late, 0.05)
        timing.sigma.clear()
        self.assertEqual(timed_path.stage_sigma(timing, True, 0.1, 0.01), 0.0)

    def test_a_stage_needs_the_late_or_standard_deviation_table_of_its_edge(self):
        library = write_library(self.folder, self.text)
        senses = timed_path.stage_senses(self.path, library)
        for rising in (True, False):
            self.assertEqual(timed_path.uncovered_stages(library, self.path, senses, rising), [])

        # Stage 1 follows its input, so only a rising input needs its cell_rise tables
        timing = timed_path.stage_timing(library, self.path.stages[0], senses[0], 1)
        del timing.sigma[("cell_rise", "late")]
        self.assertEqual(timed_path.uncovered_stages(library, self.path, senses, True), [(1, "xnor2_1")])
        self.assertEqual(timed_path.uncovered_stages(library, self.path, senses, False), [])
        timing.sigma[("cell_rise", "std_dev")] = timed_path.SigmaTable([0.01, 1.5], [0.0005, 0.2],
                                                                       [[0.05, 0.05], [0.05, 0.05]])
        self.assertEqual(timed_path.uncovered_stages(library, self.path, senses, True), [])

        # Stage 5 inverts, so a rising input needs its cell_fall tables, and an early table is not enough
        timing = timed_path.stage_timing(library, self.path.stages[4], senses[4], 5)
        del timing.sigma[("cell_fall", "late")]
        self.assertIn(("cell_fall", "early"), timing.sigma)
        self.assertEqual(timed_path.uncovered_stages(library, self.path, senses, True), [])
        self.assertEqual(timed_path.uncovered_stages(library, self.path, senses, False), [(5, "nand2_1")])


class PocvReportTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        self.text = SIGMA_LIBRARY.read_text()
        self.path = timed_path.read_path(PATH_FILE)
        self.library = write_library(self.folder, self.text)
        self.senses = timed_path.stage_senses(self.path, self.library)
        self.log = (CASES / "pocv-report.txt").read_text()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def parse(self, log):
        return timed_path.parse_pocv_log(log, self.path, self.senses, "test")

    def check(self, library=None, log=None):
        return timed_path.check_sigma(library or self.library, self.path, self.senses, self.parse(log or self.log))

    def test_the_report_gives_slews_loads_and_stage_sigmas(self):
        pocv = self.parse(self.log)
        self.assertEqual(pocv["quantile"], 3.0)
        mean, high = pocv["rise"]
        self.assertEqual((mean.arrival, high.arrival), (0.731837, 0.810091))
        self.assertEqual([point.sigma for point in mean.stages], [0.01475, 0.005304, 0.01158, 0.006854, 0.015926])
        self.assertEqual(mean.stages[0].slew, 0.1)
        self.assertEqual(mean.stages[1].slew, 0.236952)
        self.assertEqual(mean.stages[4].load, 0.016)
        self.assertEqual(pocv["fall"][0].stages[3].sigma, 0.020076)

    def test_the_hand_calculation_matches_the_report(self):
        figures, misses = self.check()
        self.assertEqual(misses, [])
        self.assertAlmostEqual(figures["rise"].sigma, (0.810091 - 0.731837) / 3)
        for edge in ("rise", "fall"):
            self.assertAlmostEqual(figures[edge].hand, figures[edge].sigma, delta=2e-6)
            self.assertAlmostEqual(figures[edge].hand, timed_path.quadrature(figures[edge].hand_stages))

    def test_a_doubled_stage_sigma_fails(self):
        # Double the inverter's tables, which only stage 2 uses
        for timing in self.library.cells["sky130_fd_sc_hd__inv_1"].timings:
            for table in timing.sigma.values():
                table.values = [[2 * value for value in row] for row in table.values]
        misses = self.check()[1]
        self.assertTrue(any(miss.startswith("rise stage 2 ") for miss in misses), misses)
        self.assertTrue(any(miss.startswith("fall stage 2 ") for miss in misses), misses)
        self.assertTrue(any(miss.startswith("rise path ") for miss in misses), misses)
        for miss in misses:
            self.assertTrue(miss.endswith(" ns from the hand calculation"), miss)
            self.assertNotIn("by hand", miss)

    def test_a_path_with_a_stage_without_lvf_still_checks_every_stage(self):
        # The report was made with stage 1's tables, which the library now lacks
        library = write_library(self.folder, strip_sigma(self.text, arc=("xnor2_1", "A", "B")))
        figures, misses = self.check(library=library)
        for edge in ("rise", "fall"):
            self.assertEqual(figures[edge].uncovered, [(1, "xnor2_1")])
            self.assertIsNone(figures[edge].sigma)
            self.assertEqual(figures[edge].mean_arrival, self.parse(self.log)[edge][0].arrival)
            self.assertTrue(any(miss.startswith(f"{edge} stage 1 sigma") for miss in misses), misses)
            self.assertFalse(any(miss.startswith(f"{edge} path") for miss in misses), misses)

    def test_a_doubled_stage_sigma_in_the_report_fails(self):
        doubled = self.log.replace("0.005304               sigma", "0.010608               sigma")
        self.assertNotEqual(doubled, self.log)
        misses = self.check(log=doubled)[1]
        self.assertTrue(any(miss.startswith("rise stage 2 ") for miss in misses), misses)

    def test_early_and_late_swapped_fail(self):
        # The made-up early tables are well under the late ones, so the swap moves every stage of the max path
        swapped = swap_words(self.text, 'sigma_type : "early"', 'sigma_type : "late"')
        misses = self.check(library=write_library(self.folder, swapped))[1]
        for edge in ("rise", "fall"):
            for number in range(1, 6):
                self.assertTrue(any(miss.startswith(f"{edge} stage {number} ") for miss in misses), misses)
            self.assertTrue(any(miss.startswith(f"{edge} path ") for miss in misses), misses)

    def test_rise_and_fall_swapped_fail(self):
        swapped = swap_words(self.text, "ocv_sigma_cell_rise", "ocv_sigma_cell_fall")
        misses = self.check(library=write_library(self.folder, swapped))[1]
        self.assertTrue(any(miss.startswith("rise path ") for miss in misses), misses)
        self.assertTrue(any(miss.startswith("fall path ") for miss in misses), misses)

    def test_a_missing_variation_section_fails(self):
        start = self.log.index("timed-path: begin pocv-mean-fall")
        end = self.log.index("timed-path: end pocv-mean-fall") + len("timed-path: end pocv-mean-fall\n")
        for broken in ("", self.log[:start] + self.log[end:], self.log.replace("Variation", "         "),
                       self.log.replace("timed-path: done\n", ""),
                       self.log.replace("timed-path: pocv mode normal quantile 3.0\n", ""),
                       self.log.replace("pocv mode normal", "pocv mode scalar"),
                       self.log.replace("quantile 3.0", "quantile 0.0"),
                       re.sub(r"^\s+0\.011580\s+sigma\n", "", self.log, count=1, flags=re.M)):
            self.assertNotEqual(broken, self.log)
            with self.assertRaises(CheckError):
                self.parse(broken)

    def test_a_garbled_variation_section_fails(self):
        for garbled in (self.log.replace("0.014750               sigma", "0.0147x0               sigma", 1),
                        self.log.replace("0.014750               sigma", "0.014750             sigmas", 1),
                        self.log.replace("0.014750               sigma", "-0.014750              sigma", 1),
                        self.log.replace("0.014750               sigma", "0.014750               sigma\n"
                                         "                                       0.014750               sigma", 1),
                        self.log.replace("0.005304               sigma", "0.005305               sigma", 1),
                        self.log.replace("               0.100000    0.000000                0.000000 ^ stage1/A",
                                         "               0.100000                0.000000 ^ stage1/A", 1),
                        "Warning: made-up.lib line 1, library not found.\n" + self.log):
            self.assertNotEqual(garbled, self.log)
            with self.assertRaises(CheckError):
                self.parse(garbled)


class OpenStaPocvTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        self.text = SIGMA_LIBRARY.read_text()
        self.path = timed_path.read_path(PATH_FILE)
        self.slew = 0.1
        self.use(self.text)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def use(self, text):
        self.library = write_library(self.folder, text)
        self.senses = timed_path.stage_senses(self.path, self.library)
        (self.folder / "path.v").write_text(timed_path.verilog_text(self.path, self.library))
        (self.folder / "path.spef").write_text(timed_path.spef_text(self.path, self.library))

    def pocv(self, script=SOURCE / "flow/timed_path.tcl"):
        pocv = timed_path.run_pocv(self.folder, self.library, self.path, self.senses, script, self.slew)
        return timed_path.check_sigma(self.library, self.path, self.senses, pocv)

    def test_opensta_sums_the_stage_sigmas_that_the_tables_give(self):
        figures, misses = self.pocv()
        self.assertEqual(misses, [])
        for edge in ("rise", "fall"):
            self.assertGreater(figures[edge].sigma, 0.02, edge)
            self.assertEqual(len(figures[edge].stages), 5)
            self.assertTrue(all(sigma > 0 for sigma in figures[edge].stages), edge)
        self.assertIn("timed-path: pocv mode normal quantile 3", (self.folder / "pocv.log").read_text())

    def test_stages_without_tables_count_zero_as_in_opensta(self):
        # OpenSTA prints a zero sigma for the inverter and the nand2, and the check gives no path sigma
        self.use(strip_sigma(self.text, keep=("xnor2_1",)))
        figures, misses = self.pocv()
        self.assertEqual(misses, [])
        for edge in ("rise", "fall"):
            self.assertEqual([figures[edge].stages[index] for index in (1, 2, 4)], [0.0, 0.0, 0.0], edge)
            self.assertEqual(figures[edge].hand_stages[1:3] + figures[edge].hand_stages[4:], [0.0, 0.0, 0.0])
            self.assertGreater(min(figures[edge].stages[0], figures[edge].stages[3]), 0.005, edge)
            self.assertEqual(figures[edge].uncovered, [(2, "inv_1"), (3, "nand2_1"), (5, "nand2_1")])
            self.assertEqual((figures[edge].sigma, figures[edge].quantile_arrival, figures[edge].hand),
                             (None, None, None))

    def test_points_outside_the_tables_extrapolate_as_in_opensta(self):
        # A 4 ps input slew lies below every slew axis and a 200 fF load beyond the nand2 load axis
        self.slew = 0.004
        self.path.load_ff = 200.0
        self.use(self.text)
        figures, misses = self.pocv()
        self.assertEqual(misses, [])
        pocv = timed_path.parse_pocv_log((self.folder / "pocv.log").read_text(), self.path, self.senses, "test")
        self.assertEqual(pocv["rise"][0].stages[0].slew, 0.004)
        self.assertGreater(pocv["rise"][0].stages[4].load, 0.166636)

    def test_a_library_without_lvf_times_the_same_nominal_arrivals(self):
        with_lvf = timed_path.run_sta(self.folder, self.library, self.path, self.senses,
                                      SOURCE / "flow/timed_path.tcl", self.slew)
        self.use(strip_sigma(self.text))
        self.assertFalse(self.library.lvf)
        without = timed_path.run_sta(self.folder, self.library, self.path, self.senses, SOURCE / "flow/timed_path.tcl",
                                     self.slew)
        self.assertEqual(with_lvf, without)

    def test_opensta_takes_a_standard_deviation_ahead_of_the_late_sigma(self):
        # Give stage 1's arc a flat 50 ps standard deviation for its rising output
        start = self.text.index('timing_sense : "positive_unate";')
        position = self.text.index("ocv_sigma_cell_rise", start)
        indent = " " * 16
        group = (f'ocv_std_dev_cell_rise ("fsig_delay_4x4") {{\n{indent}    index_1 ("0.01, 1.5");\n'
                 f'{indent}    index_2 ("0.0005, 0.0695901");\n{indent}    values ("0.05, 0.05", "0.05, 0.05");\n'
                 f'{indent}}}\n{indent}')
        self.use(self.text[:position] + group + self.text[position:])
        figures, misses = self.pocv()
        self.assertEqual(misses, [])
        self.assertEqual(figures["rise"].stages[0], 0.05)
        self.assertNotEqual(figures["fall"].stages[0], 0.05)

    def test_a_mode_set_after_timing_crashes_opensta_and_fails(self):
        # OpenSTA 3.1.0 stops with a segmentation fault when the POCV mode changes after a timing update
        script = self.folder / "late_mode.tcl"
        text = (SOURCE / "flow/timed_path.tcl").read_text()
        early = "    sta::set_pocv_mode normal\n    read_design\n"
        self.assertIn(early, text)
        script.write_text(text.replace(early, "    read_design\n    report_checks -unconstrained\n"
                                              "    sta::set_pocv_mode normal\n"))
        with self.assertRaises(CheckError) as caught:
            self.pocv(script)
        self.assertIn("exited with status", str(caught.exception))

    def test_the_default_delay_calculator_puts_sigma_on_the_wires(self):
        # OpenSTA 3.1.0 copies each driver's sigma onto its SPEF wire delays, so the script uses lumped loads.
        # This shows the copy, and fails once an OpenSTA release stops making it.
        script = self.folder / "default_calculator.tcl"
        text = (SOURCE / "flow/timed_path.tcl").read_text()
        self.assertIn("set_delay_calculator lumped_cap", text)
        script.write_text(text.replace("set_delay_calculator lumped_cap", "set_delay_calculator dmp_ceff_elmore"))
        figures, misses = self.pocv(script)
        for edge in ("rise", "fall"):
            self.assertGreater(figures[edge].sigma, 1.2 * figures[edge].hand, edge)
            self.assertTrue(any(miss.startswith(f"{edge} path ") for miss in misses), misses)


class FinishedPool:
    """Stands in for the ngspice pool with fixed delays"""
    def __init__(self, delays):
        self.delays = delays

    def submit(self, function, *arguments):
        future = concurrent.futures.Future()
        future.set_result(dict(self.delays))
        return future


class CheckLibraryTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        self.text = SIGMA_LIBRARY.read_text()
        self.path = timed_path.read_path(PATH_FILE)
        (self.folder / "models.lib").write_text("* made-up models, never simulated\n")
        (self.folder / "cells.toml").write_text(
            f'[kit]\nmodels = "{self.folder / "models.lib"}"\n\n'
            '[[corner]]\nname = "tt_025C_1v80"\nsection = "tt"\nvdd = 1.8\ntemp = 25.0\n')
        for cell, (_, inputs) in FUNCTIONS.items():
            name = f"sky130_fd_sc_hd__{cell}"
            ports = " ".join(inputs + ["VGND", "VNB", "VPB", "VPWR", "Y"])
            (self.folder / f"{name}.spice").write_text(f".subckt {name} {ports}\nr0 Y VGND 1k\n.ends\n")
        self.arguments = types.SimpleNamespace(cells=str(self.folder / "cells.toml"),
                                               netlist=str(self.folder / "{cell}.spice"),
                                               run_root=str(self.folder / "run"),
                                               script=str(SOURCE / "flow/timed_path.tcl"))
        self.template = (SOURCE / "decks/path.sp").read_text()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def check(self, text):
        path = self.folder / "lib" / LIBRARY_FILE
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        # Near the OpenSTA arrivals of this library, so the judged errors stay inside the bound
        pool = FinishedPool({"rise": 0.73, "fall": 0.83})
        return timed_path.check_library(path, self.path, 0.1, self.arguments, self.template, pool)

    def run_folder(self):
        return self.folder / "run/timed_path/0.1ns/hd/coupled/tt_025C_1v80"

    def report(self, result):
        """CSV row and Markdown text of one result"""
        timed_path.write_csv(self.folder / "paths.csv", [result])
        timed_path.write_markdown(self.folder / "paths.md", [result], "test", "scripts/timed_path.py", 1.0)
        with (self.folder / "paths.csv").open() as stream:
            rows = list(csv.DictReader(stream))
        self.assertEqual(len(rows), 1)
        return rows[0], (self.folder / "paths.md").read_text()

    def assert_no_path_sigma(self, result, note, edges=("rise", "fall")):
        self.assertTrue(result.passed, result.reasons)
        self.assertEqual(result.sigma_note, note)
        row, markdown = self.report(result)
        self.assertEqual((row["verdict"], row["reason"]), ("pass", note))
        self.assertIn(f"| pass; {note} |", markdown)
        for edge in edges:
            self.assertIsNone(result.sigma[edge].sigma, edge)
            for column in ("sigma", "quantile", "hand_sigma"):
                self.assertEqual(row[f"{column}_{edge}_ns"], "", column)
            self.assertNotEqual(row[f"pocv_mean_{edge}_ns"], "")
            self.assertNotEqual(row[f"pocv_minus_sta_{edge}_percent"], "")
        self.assertEqual(markdown.count("| partial LVF |"), len(edges))
        return row, markdown

    def test_a_library_with_lvf_gets_its_path_sigma_checked(self):
        result = self.check(self.text)
        self.assertEqual(result.reasons, "")
        self.assertEqual(result.sigma_note, "")
        self.assertTrue(result.lvf)
        self.assertTrue(result.passed)
        row, markdown = self.report(result)
        for edge in ("rise", "fall"):
            self.assertAlmostEqual(result.sigma[edge].sigma, result.sigma[edge].hand, delta=2e-6)
            self.assertEqual(row[f"sigma_{edge}_ns"], f"{result.sigma[edge].sigma:.6f}")
            self.assertIn(f"| {result.sigma[edge].sigma * 1e3:.2f} |", markdown)
            difference = result.sigma[edge].mean_arrival - result.sta[edge]
            self.assertEqual(row[f"pocv_minus_sta_{edge}_ns"], f"{difference:.6f}")
            self.assertEqual(row[f"pocv_minus_sta_{edge}_percent"], f"{100 * difference / result.sta[edge]:.2f}")
        self.assertEqual(row["reason"], "")
        self.assertNotIn("| partial LVF |", markdown)
        self.assertTrue((self.run_folder() / "pocv.log").is_file())

    def test_the_one_stage_path_runs_in_its_own_folder_without_spef(self):
        self.path = timed_path.read_path(ONE_STAGE_FILE)
        pool = FinishedPool({"rise": 0.04, "fall": 0.08})
        path = self.folder / "lib" / LIBRARY_FILE
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text)
        result = timed_path.check_library(path, self.path, 0.05, self.arguments, self.template, pool)
        self.assertEqual((result.path, result.slew, result.reasons), ("one_stage", 0.05, ""), result.sta)
        folder = self.folder / "run/one_stage/0.05ns/hd/coupled/tt_025C_1v80"
        self.assertEqual(sorted(item.name for item in folder.iterdir()),
                         ["path.sdf", "path.v", "pocv.log", "sta.log"])
        self.assertIn("stage1/Y -> branch1_s1_1/A", (folder / "sta.log").read_text())

        # Name the path and the slew in both reports
        timed_path.write_csv(self.folder / "paths.csv", [result])
        timed_path.write_markdown(self.folder / "paths.md", [result], "test", "scripts/timed_path.py", 1.0,
                                  [self.path])
        with (self.folder / "paths.csv").open() as stream:
            row = next(csv.DictReader(stream))
        self.assertEqual((row["path"], row["input_slew_ns"], row["library"]), ("one_stage", "0.05", "hd"))
        markdown = (self.folder / "paths.md").read_text()
        self.assertIn("| one_stage | 0.05 | hd | coupled | tt_025C_1v80 |", markdown)
        self.assertIn(f"- {timed_path.describe_path(self.path)}", markdown)

    def test_a_first_or_last_stage_without_lvf_gives_no_path_sigma(self):
        # Stage 4 takes the other A arc of the xnor2 and stage 3 the A arc of the nand2, so each strip hits one stage
        for arc, note in ((("xnor2_1", "A", "B"), "no path sigma: stage 1 (xnor2_1) carries no LVF"),
                          (("nand2_1", "B", None), "no path sigma: stage 5 (nand2_1) carries no LVF")):
            result = self.check(strip_sigma(self.text, arc=arc))
            self.assert_no_path_sigma(result, note)
            number = 1 if arc[0] == "xnor2_1" else 5
            for edge in ("rise", "fall"):
                self.assertEqual(result.sigma[edge].stages[number - 1], 0.0)
                self.assertTrue(all(sigma > 0 for index, sigma in enumerate(result.sigma[edge].stages)
                                    if index != number - 1), result.sigma[edge].stages)

    def test_a_library_with_lvf_on_the_xnor2_only_names_the_other_stages(self):
        result = self.check(strip_sigma(self.text, keep=("xnor2_1",)))
        self.assert_no_path_sigma(result,
                                  "no path sigma: stages 2 (inv_1), 3 (nand2_1) and 5 (nand2_1) carry no LVF")

    def test_a_stage_without_the_table_of_one_edge_gives_the_other_edge_only(self):
        # Stage 1 follows its input, so without its cell_fall tables only the falling input edge lacks a sigma
        result = self.check(strip_sigma(self.text, arc=("xnor2_1", "A", "B"), group="ocv_sigma_cell_fall"))
        row, markdown = self.assert_no_path_sigma(result, "no fall path sigma: stage 1 (xnor2_1) carries no LVF",
                                                  edges=("fall",))
        self.assertAlmostEqual(result.sigma["rise"].sigma, result.sigma["rise"].hand, delta=2e-6)
        self.assertEqual(row["sigma_rise_ns"], f"{result.sigma['rise'].sigma:.6f}")

    def test_a_library_without_lvf_gets_no_pocv_run(self):
        result = self.check(strip_sigma(self.text))
        self.assertIs(result.lvf, False)
        self.assertIsNone(result.sigma)
        self.assertTrue(result.passed)
        self.assertFalse((self.run_folder() / "pocv.log").exists())
        self.assertEqual(timed_path.sigma_figures(result, "rise"), ("no LVF", "", "", ""))

    def test_a_sigma_miss_fails_the_row_and_keeps_the_arrivals(self):
        script = self.folder / "default_calculator.tcl"
        script.write_text((SOURCE / "flow/timed_path.tcl").read_text().replace(
            "set_delay_calculator lumped_cap", "set_delay_calculator dmp_ceff_elmore"))
        self.arguments.script = str(script)
        result = self.check(self.text)
        self.assertFalse(result.passed)
        self.assertTrue(timed_path.judge(list(result.errors.values())))
        self.assertIn("path sigma: rise path sigma", result.reasons)


if __name__ == "__main__":
    unittest.main(verbosity=2)
