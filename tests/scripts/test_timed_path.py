#!/usr/bin/env python3
"""Timed path check tests"""
import os
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(SOURCE / "scripts"))
import timed_path  # noqa: E402
from check_shift import CheckError  # noqa: E402

CASES = SOURCE / "tests/cases/timed-path"
PATH_FILE = SOURCE / "flow/timed_path.toml"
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
        self.assertEqual((arrivals["rise"], arrivals["fall"]), (0.7647, 0.8735))
        self.assertEqual((arrivals["sdf-rise"], arrivals["sdf-fall"]), (0.8432, 0.8022))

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
            self.parse(self.log.replace("0.7647   data arrival time", "0.76x7   data arrival time", 1))
        with self.assertRaises(CheckError):
            self.parse(self.log.replace("0.7647   data arrival time", "0.7647   data arrival time\n"
                                        "                                 0.7647   data arrival time", 1))

    def test_a_report_without_one_edge_fails(self):
        start = self.log.index("timed-path: begin fall") + len("timed-path: begin fall\n")
        end = self.log.index("timed-path: end fall")
        with self.assertRaises(CheckError):
            self.parse(self.log[:start] + "No paths found.\n" + self.log[end:])

    def test_a_path_through_a_forbidden_sense_fails(self):
        flipped = self.log.replace("0.1834    0.1834 ^ stage1/Y", "0.1834    0.1834 v stage1/Y", 1)
        self.assertNotEqual(flipped, self.log)
        with self.assertRaises(CheckError) as caught:
            self.parse(flipped)
        self.assertIn("stage1/Yv", str(caught.exception))

    def test_a_warning_or_error_line_fails(self):
        for line in ("Warning: path.spef line 12, pin stage9/A not found.",
                     "Error: timed_path.tcl: TIMED_PATH_SPEF is not set"):
            with self.assertRaises(CheckError):
                self.parse(line + "\n" + self.log)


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
                timed_path.run_sta(folder, made_up_library(), timed_path.read_path(PATH_FILE), [], folder / "x.tcl")
            self.assertIn("not installed", str(caught.exception))
        finally:
            os.environ["PATH"] = saved
            shutil.rmtree(folder)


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
        folder = Path(tempfile.mkdtemp())
        try:
            netlists = {}
            for cell, (_, inputs) in FUNCTIONS.items():
                name = self.library.cell_name(cell)
                ports = " ".join(inputs + ["VGND", "VNB", "VPB", "VPWR", "Y"])
                (folder / f"{name}.spice").write_text(f".subckt {name} {ports}\nr0 Y VGND 1k\n.ends\n")
                netlists[name] = timed_path.read_netlist(folder / f"{name}.spice", name)
        finally:
            shutil.rmtree(folder)
        corner = {"models": "/made/up/models.lib", "section": "tt", "temp": 25.0, "vdd": 1.8}
        template = (SOURCE / "decks/path.sp").read_text()
        senses = timed_path.stage_senses(self.path, self.library)
        deck = timed_path.render_deck(template, self.path, self.library, netlists, corner, senses)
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
                            text.replace("input_slew_ns = 0.1", "input_slew_ns = \"fast\""),
                            text + "[[stage\n"):
                (folder / "path.toml").write_text(garbled)
                with self.assertRaises(CheckError):
                    timed_path.read_path(folder / "path.toml")
            with self.assertRaises(CheckError):
                timed_path.read_path(folder / "absent.toml")
        finally:
            shutil.rmtree(folder)

    def test_library_names_follow_the_build_layout(self):
        self.assertEqual(timed_path.library_key("build/lib/hdll/grounded/sky130_fd_sc_hdll__ss_n40C_1v44.lib"),
                         ("hdll", "grounded", "ss_n40C_1v44"))
        for wrong in ("build/lib/hd/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib",
                      "lib/sky130_fd_sc_hd__tt_025C_1v80.merged.lib"):
            with self.assertRaises(CheckError):
                timed_path.library_key(wrong)


class OpenStaTest(unittest.TestCase):
    def setUp(self):
        print(f"timed-path: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        self.path = timed_path.read_path(PATH_FILE)
        liberty = self.folder / "hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib"
        liberty.parent.mkdir(parents=True)
        liberty.write_text(tiny_liberty())
        self.library = timed_path.read_library(liberty)
        self.senses = timed_path.stage_senses(self.path, self.library)
        (self.folder / "path.v").write_text(timed_path.verilog_text(self.path, self.library))
        (self.folder / "path.spef").write_text(timed_path.spef_text(self.path, self.library))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_sta(self):
        return timed_path.run_sta(self.folder, self.library, self.path, self.senses, SOURCE / "flow/timed_path.tcl")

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
        spef.unlink()
        with self.assertRaises(CheckError):
            self.run_sta()


if __name__ == "__main__":
    unittest.main(verbosity=2)
