#!/usr/bin/env python3
"""fsig command-line tests"""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
FSIG = Path(sys.argv.pop(1) if len(sys.argv) > 1 else SOURCE / "build/cmake/fsig").resolve()
KIT = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
       / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


def run(arguments, folder):
    return subprocess.run([str(FSIG), *arguments], cwd=folder, capture_output=True, text=True)


class FsigCommandTest(unittest.TestCase):
    def setUp(self):
        print(f"cli: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())

        # Copy small inputs, so a refusal that failed could only damage copies
        cases = SOURCE / "tests/cases"
        self.inputs = {
            "netlist": cases / "netlist/sky130_fd_sc_hd__xnor2_1.coupled.spice",
            "kit": cases / "liberty/made_up_cells.lib",
            "header": cases / "liberty/made_up_cells.lib",
            "cells": cases / "corner/cells.toml",
        }
        for name, source in self.inputs.items():
            self.inputs[name] = self.folder / f"{name}{source.suffix}"
            shutil.copyfile(source, self.inputs[name])
        self.grid = self.folder / "grid.toml"
        self.grid.write_text('cell = "sky130_fd_sc_hd__xnor2_1"\n[tt_025C_1v80]\nslew = [0.01, 0.1]\nload = [0.001, 0.002]\n')

    def tearDown(self):
        shutil.rmtree(self.folder)

    def char_arguments(self, output, axes=("--grid", "grid.toml")):
        return ["char", "--cell", "sky130_fd_sc_hd__xnor2_1", "--cells", "cells.toml", "--models", "models.lib",
                "--kit-lib", "kit.lib", "--header-lib", "header.lib", "--netlist", "netlist.spice",
                "--corner", "tt_025C_1v80", "--policy", "coupled", "--library-name", "test", *axes, "-o", output]

    def grid_arguments(self, output):
        return ["grid", "--cell", "sky130_fd_sc_hd__xnor2_1", "--cells", "cells.toml", "--models", "models.lib",
                "--kit-lib", "kit.lib", "--header-lib", "header.lib", "--netlist", "netlist.spice",
                "--corner", "tt_025C_1v80", "--policy", "coupled", "--grid", "grid.toml", "-o", output]

    def assert_refused(self, arguments, victim):
        before = victim.read_bytes()
        result = run(arguments, self.folder)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("is the input", result.stderr)
        self.assertEqual(victim.read_bytes(), before)

    def each_link_to(self, victim):
        """Yield an output path that is the victim itself, a symbolic link to it and a hard link of it"""
        yield victim.name
        symbolic = self.folder / f"symbolic-{victim.name}"
        symbolic.symlink_to(victim)
        yield symbolic.name
        hard = self.folder / f"hard-{victim.name}"
        os.link(victim, hard)
        yield hard.name

    def test_version(self):
        result = run(["--version"], self.folder)
        self.assertEqual(result.returncode, 0)
        self.assertRegex(result.stdout.strip(), r"^fsig \d+\.\d+\.\d+$")

    def test_char_needs_a_grid_or_kit_axes(self):
        result = run(self.char_arguments("out.lib", axes=()), self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("--kit-axes", result.stderr)
        self.assertFalse((self.folder / "out.lib").exists())
        both = run(self.char_arguments("out.lib", axes=("--grid", "grid.toml", "--kit-axes")), self.folder)
        self.assertNotEqual(both.returncode, 0)

    def test_decks_lie_beside_the_executable(self):
        result = run(["char", "--help"], Path("/"))
        self.assertIn(str(FSIG.parent / "decks"), result.stdout)
        for template in ("comb.sp", "comb_state.sp"):
            self.assertEqual((FSIG.parent / "decks" / template).read_bytes(),
                             (SOURCE / "decks" / template).read_bytes())

    def test_char_never_writes_over_an_input(self):
        for name in ("netlist", "kit", "header", "cells"):
            for output in self.each_link_to(self.inputs[name]):
                self.assert_refused(self.char_arguments(output), self.inputs[name])
        for output in self.each_link_to(self.grid):
            self.assert_refused(self.char_arguments(output), self.grid)

    def test_grid_never_writes_over_an_input(self):
        for name in ("netlist", "kit", "cells"):
            for output in self.each_link_to(self.inputs[name]):
                self.assert_refused(self.grid_arguments(output), self.inputs[name])
        for output in self.each_link_to(self.grid):
            self.assert_refused(self.grid_arguments(output), self.grid)

    def test_merge_never_writes_over_an_input(self):
        for output in self.each_link_to(self.inputs["kit"]):
            self.assert_refused(["merge", "--header-from", "header.lib", "--name", "test", "-o", output, "kit.lib"],
                                self.inputs["kit"])
        for output in self.each_link_to(self.inputs["header"]):
            self.assert_refused(["merge", "--header-from", "header.lib", "--name", "test", "-o", output, "kit.lib"],
                                self.inputs["header"])

    def test_policies_never_write_over_their_input(self):
        for command in ("ground", "reduce"):
            for output in self.each_link_to(self.inputs["netlist"]):
                self.assert_refused([command, "netlist.spice", "--reference", "VNB", "-o", output],
                                    self.inputs["netlist"])
            for link in ("symbolic-netlist.spice", "hard-netlist.spice"):
                (self.folder / link).unlink()

    def test_policies_need_a_reference_that_exists(self):
        for command in ("ground", "reduce"):
            result = run([command, "netlist.spice", "-o", "out.spice"], self.folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("--reference", result.stderr)
            result = run([command, "netlist.spice", "--reference", "VSUB", "-o", "out.spice"], self.folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("reference VSUB is not a node", result.stderr)
            self.assertEqual(sorted(path.name for path in self.folder.glob("out*")), [])

    def test_a_failed_ground_leaves_no_output(self):
        island = SOURCE / "tests/cases/policy/island.spice"
        result = run(["ground", str(island), "--reference", "VNB", "-o", "out.spice"], self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("{I1 I2}", result.stderr)
        self.assertEqual(sorted(path.name for path in self.folder.glob("out*")), [])

    def test_reduce_then_check(self):
        result = run(["reduce", "netlist.spice", "--reference", "VNB", "-o", "reduced.spice"], self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        check = run(["check-reduction", "--original", "netlist.spice", "--reduced", "reduced.spice",
                     "--reference", "VNB"], self.folder)
        self.assertEqual(check.returncode, 0, check.stderr)
        self.assertRegex(check.stdout, r"73 nodes before, 48 after")
        self.assertIn("PASS", check.stdout)

        # Check that a reduction past the bound fails the command
        cases = SOURCE / "tests/cases/policy"
        missed = run(["check-reduction", "--original", str(cases / "chain_original.spice"), "--reduced",
                      str(cases / "chain_past.spice"), "--reference", "VNB"], self.folder)
        self.assertNotEqual(missed.returncode, 0)
        self.assertIn("misses the reduction bound", missed.stderr)
        absent = run(["check-reduction", "--original", "netlist.spice", "--reduced", "absent.spice",
                      "--reference", "VNB"], self.folder)
        self.assertNotEqual(absent.returncode, 0)

    def test_the_policy_must_be_the_netlist_own(self):
        self.assertTrue(KIT.is_file(), f"the kit's Liberty {KIT} is missing")
        first, rest = self.inputs["netlist"].read_text().split("\n", 1)
        (self.folder / "grounded.spice").write_text(
            "* sky130_fd_sc_hd__xnor2_1 grounded, written by fsig ground --reference VNB from netlist.spice\n" + rest)
        (self.folder / "untitled.spice").write_text(rest)
        (self.folder / "other.spice").write_text(first.replace("xnor2_1", "xnor2_2") + "\n" + rest)
        (self.folder / "coupled.spice").write_text(first + "\n" + rest)
        (self.folder / "plain.spice").write_text(first + "\n" + rest)

        def with_kit(arguments):
            for option in ("--kit-lib", "--header-lib"):
                arguments[arguments.index(option) + 1] = str(KIT)
            return arguments

        # Refuse an unknown policy, a netlist without the first line, another cell and another policy
        refusals = [
            ("banana", "netlist.spice", ["unknown policy 'banana'", "plain, coupled, grounded or reduced"]),
            ("plain", "netlist.spice", ["netlist.spice is a coupled netlist by its first line, not plain"]),
            ("coupled", "grounded.spice", ["grounded.spice is a grounded netlist by its first line, not coupled"]),
            ("coupled", "untitled.spice", ["untitled.spice: first line '* access resistance", "CELL POLICY"]),
            ("coupled", "other.spice", ["other.spice: first line names cell sky130_fd_sc_hd__xnor2_2"]),
        ]
        for policy, netlist, messages in refusals:
            arguments = self.char_arguments("out.lib")
            arguments[arguments.index("--policy") + 1] = policy
            arguments[arguments.index("--netlist") + 1] = netlist
            result = run(with_kit(arguments), self.folder)
            self.assertNotEqual(result.returncode, 0, result.stdout)
            for message in messages:
                self.assertIn(message, result.stderr)
            self.assertEqual(sorted(path.name for path in self.folder.glob("out*")), [])

        # Check every policy and netlist pair of a grid
        mismatch = "plain.spice is a coupled netlist by its first line, not plain"
        for policies, message in ((["coupled", "plain"], mismatch),
                                  (["coupled", "nopolicy"], "unknown policy 'nopolicy'")):
            arguments = self.grid_arguments("out.toml")
            arguments[arguments.index("--netlist") + 1] = "{policy}.spice"
            arguments.remove("--policy")
            arguments.remove("coupled")
            for policy in policies:
                arguments += ["--policy", policy]
            result = run(with_kit(arguments), self.folder)
            self.assertNotEqual(result.returncode, 0, result.stdout)
            self.assertIn(message, result.stderr)
            self.assertEqual(sorted(path.name for path in self.folder.glob("out*")), [])

    def test_header_check_needs_a_written_library(self):
        result = run(["header-check", "--hd", "header.lib", "--hdll", "kit.lib"], self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("--written", result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=1)
