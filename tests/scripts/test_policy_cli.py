#!/usr/bin/env python3
"""fsig policy command tests on bad input"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
FSIG = Path(sys.argv.pop(1) if len(sys.argv) > 1 else SOURCE / "build/cmake/fsig").resolve()
CELL = "sky130_fd_sc_hd__xnor2_1"
FIRST_LINE = re.compile(r"^\* (\S+) (plain|coupled|grounded|reduced),")


def run(arguments, folder):
    return subprocess.run([str(FSIG), *arguments], cwd=folder, capture_output=True, text=True)


class PolicyCommandTest(unittest.TestCase):
    def setUp(self):
        print(f"policy cli: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        cases = SOURCE / "tests/cases"
        shutil.copyfile(cases / f"netlist/{CELL}.coupled.spice", self.folder / "netlist.spice")
        shutil.copyfile(cases / "liberty/made_up_cells.lib", self.folder / "kit.lib")
        shutil.copyfile(cases / "liberty/made_up_cells.lib", self.folder / "header.lib")
        shutil.copyfile(cases / "corner/cells.toml", self.folder / "cells.toml")
        (self.folder / "grid.toml").write_text(
            f'cell = "{CELL}"\n[tt_025C_1v80]\nslew = [0.01, 0.1]\nload = [0.001, 0.002]\n')

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assert_refused(self, arguments, words):
        before = sorted(path.name for path in self.folder.iterdir())
        result = run(arguments, self.folder)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(words, result.stderr)
        self.assertEqual(sorted(path.name for path in self.folder.iterdir()), before)
        return result

    def policy_runs(self, netlist, reference, reduced="reduced.spice"):
        """Yield the arguments of ground, reduce and check-reduction on one netlist"""
        yield ["ground", netlist, "--reference", reference, "-o", "out.spice"]
        yield ["reduce", netlist, "--reference", reference, "-o", "out.spice"]
        yield ["check-reduction", "--original", netlist, "--reduced", reduced, "--reference", reference]

    def write_reduced(self):
        result = run(["reduce", "netlist.spice", "--reference", "VNB", "-o", "reduced.spice"], self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_a_dangling_resistor_is_refused_by_every_policy_command(self):
        self.write_reduced()
        text = (self.folder / "netlist.spice").read_text()
        line = text[:text.index(".ends")].count("\n") + 1
        (self.folder / "dangling.spice").write_text(text.replace(".ends", "R999 Y nowhere_node 100\n.ends"))
        for arguments in self.policy_runs("dangling.spice", "VNB"):
            self.assert_refused(arguments, f"dangling.spice:{line}: R999 connects nowhere_node")

    def test_the_reference_must_be_the_substrate(self):
        self.write_reduced()
        for reference in ("Y", "VGND", "VPB"):
            for arguments in self.policy_runs("netlist.spice", reference):
                self.assert_refused(arguments, f"reference {reference} is not the substrate net")
        for arguments in self.policy_runs("netlist.spice", "VSUB"):
            self.assert_refused(arguments, "reference VSUB is not a node")
        for case, words in (("substrate_mixed", "n-channel bodies are on more than one net"),
                            ("substrate_pfet_only", "no n-channel device")):
            for copy in (f"{case}.spice", f"{case}_copy.spice"):
                shutil.copyfile(SOURCE / f"tests/cases/policy/{case}.spice", self.folder / copy)
            for arguments in self.policy_runs(f"{case}.spice", "VNB", reduced=f"{case}_copy.spice"):
                self.assert_refused(arguments, words)

        # Accept VNB with every command
        for arguments in self.policy_runs("netlist.spice", "VNB"):
            result = run(arguments, self.folder)
            self.assertEqual(result.returncode, 0, result.stderr)

    def test_check_reduction_refuses_one_file_as_both_networks(self):
        os.link(self.folder / "netlist.spice", self.folder / "hard.spice")
        (self.folder / "symbolic.spice").symlink_to(self.folder / "netlist.spice")
        for reduced in ("netlist.spice", "hard.spice", "symbolic.spice"):
            self.assert_refused(["check-reduction", "--original", "netlist.spice", "--reduced", reduced,
                                 "--reference", "VNB"], "are the same file")

        # Name a place even when an equal copy leaves no error at all
        shutil.copyfile(self.folder / "netlist.spice", self.folder / "copy.spice")
        result = run(["check-reduction", "--original", "netlist.spice", "--reduced", "copy.spice",
                      "--reference", "VNB"], self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertRegex(result.stdout, r"worst error 0\.0000% at Y\(\S+, \S+\) at 0 GHz \(bound 1%\): PASS")

    def test_every_output_option_refuses_a_directory(self):
        (self.folder / "taken").mkdir()
        axes = ["--cell", CELL, "--cells", "cells.toml", "--models", "models.lib", "--kit-lib", "kit.lib",
                "--header-lib", "header.lib", "--netlist", "netlist.spice", "--corner", "tt_025C_1v80",
                "--policy", "coupled", "--grid", "grid.toml"]
        commands = [
            ["ground", "netlist.spice", "--reference", "VNB"],
            ["reduce", "netlist.spice", "--reference", "VNB"],
            ["set-access", "netlist.spice", "--policy", "rc"],
            ["merge", "--header-from", "header.lib", "--name", "test", "kit.lib"],
            ["char", *axes, "--library-name", "test"],
            ["grid", *axes],
        ]
        for command in commands:
            for output in ("taken", "taken/"):
                self.assert_refused([*command, "-o", output], f"the output {output} names a directory")
            self.assertEqual(list((self.folder / "taken").iterdir()), [])

    def test_written_netlists_name_their_policy_first(self):
        source_lines = (self.folder / "netlist.spice").read_text().splitlines()
        header = source_lines[:next(index for index, line in enumerate(source_lines) if line.startswith(".subckt"))]
        self.assertEqual(len(header), 2)
        expected = {
            "ground": f"* {CELL} grounded, written by fsig ground --reference VNB from netlist.spice",
            "reduce": f"* {CELL} reduced, written by fsig reduce --reference VNB --tau 4.5e-14 from netlist.spice",
        }
        for command, first in expected.items():
            result = run([command, "netlist.spice", "--reference", "VNB", "-o", f"{command}.spice"], self.folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            lines = (self.folder / f"{command}.spice").read_text().splitlines()
            self.assertEqual(lines[0], first)
            self.assertRegex(lines[0], FIRST_LINE)
            self.assertEqual(lines[1:1 + len(header)], header)
            self.assertTrue(lines[1 + len(header)].startswith(f".subckt {CELL} "))

        # Name the reduced policy over a grounded input
        result = run(["reduce", "ground.spice", "--reference", "VNB", "-o", "again.spice"], self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = (self.folder / "again.spice").read_text().splitlines()
        self.assertEqual(FIRST_LINE.match(lines[0]).group(2), "reduced")
        self.assertEqual(FIRST_LINE.match(lines[1]).group(2), "grounded")


if __name__ == "__main__":
    unittest.main(verbosity=1)
