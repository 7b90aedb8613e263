#!/usr/bin/env python3
"""fsig command-line tests"""
import os
import random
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


def folder_state(folder):
    """Every path under a folder with the bytes of each file, to show that a refusal changed nothing"""
    state = {}
    for path in sorted(folder.rglob("*")):
        relative = str(path.relative_to(folder))
        state[relative] = "link" if path.is_symlink() else path.read_bytes() if path.is_file() else "folder"
    return state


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

    def montecarlo_folder(self):
        """Copy the made-up inverter, its models, grid and twin table into a folder of the test"""
        self.assertTrue(KIT.is_file(), f"the kit's Liberty {KIT} is missing")
        cases = SOURCE / "tests/cases/netlist/montecarlo"
        folder = self.folder / "mc"
        (folder / "models").mkdir(parents=True)
        (folder / "inputs").mkdir()
        shutil.copyfile(cases / "models.spice", folder / "models/models.spice")
        for name in ("sky130_fd_sc_hd__inv_1.spice", "unknown_model.spice", "short_device.spice", "cells.toml",
                     "grid.toml"):
            shutil.copyfile(cases / name, folder / "inputs" / name)
        return folder

    def common_montecarlo(self, netlist="sky130_fd_sc_hd__inv_1.spice"):
        return ["--cell", "sky130_fd_sc_hd__inv_1", "--cells", "inputs/cells.toml", "--models", "models/models.spice",
                "--kit-lib", str(KIT), "--header-lib", str(KIT), "--netlist", f"inputs/{netlist}",
                "--corner", "tt_025C_1v80", "--policy", "coupled", "--library-name", "test",
                "--grid", "inputs/grid.toml", "--run-root", "run", "--cache", "cache"]

    def mc_arguments(self, deck_folder, output="out.lib", moments="out.csv", nominal="nominal.lib"):
        arguments = ["mc", *self.common_montecarlo(), "--nominal", nominal, "--deck-dir", deck_folder, "-o", output]
        return arguments + (["--moments", moments] if moments else [])

    def assert_refused_early(self, folder, arguments, messages):
        """Run a command that must fail before any deck runs, and leave every file as it was"""
        before = folder_state(folder)
        result = run(arguments, folder)
        print(f"cli:   {result.stderr.strip()}", flush=True)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        for message in messages:
            self.assertIn(message, result.stderr)
        self.assertNotIn("pool:", result.stdout)
        self.assertEqual(folder_state(folder), before)

    def test_mc_deck_folder_apart_from_inputs_and_outputs(self):
        folder = self.montecarlo_folder()
        (folder / "nominal.lib").write_text("/* stands in for a nominal library */\n")
        (folder / "notes.txt").write_text("notes\n")
        (folder / "taken").mkdir()
        (folder / "taken/keep.txt").write_text("keep\n")
        (folder / "unmarked").mkdir()
        (folder / "unmarked/sample-0.sp").write_text("* a deck that fsig mc did not write\n")
        (folder / "linked").symlink_to(folder / "inputs", target_is_directory=True)
        (folder / "run").mkdir()

        # Refuse the folder of an input, a file, a folder holding an output and one inside the run root
        cases = [
            (self.mc_arguments("inputs"), ["the deck folder inputs holds the netlist"]),
            (self.mc_arguments("."), ["the deck folder . holds"]),
            (self.mc_arguments("models"), ["the deck folder models holds the model library"]),
            (self.mc_arguments("models/decks"), ["lies inside the folder of the model library"]),
            (self.mc_arguments("nominal.lib"), ["the deck folder nominal.lib is the nominal library"]),
            (self.mc_arguments("notes.txt"), ["the deck folder notes.txt exists and is not a folder"]),
            (self.mc_arguments("taken", output="taken/out.lib"), ["the deck folder taken holds the output"]),
            (self.mc_arguments("taken", moments="taken/out.csv"), ["the deck folder taken holds the moments file"]),
            (self.mc_arguments("run/decks"), ["the deck folder run/decks lies inside the run root run"]),
            (self.mc_arguments("run"), ["the deck folder run is the run root"]),
            (self.mc_arguments("cache/decks"), ["lies inside the cache cache"]),
            (self.mc_arguments(str(FSIG.parent / "decks")), ["is the deck template folder"]),
            (self.mc_arguments("linked"), ["the deck folder linked holds the netlist"]),
            (self.mc_arguments("taken"), ["the deck folder taken exists and was not made by fsig mc",
                                          ".fsig-mc-decks"]),
            (self.mc_arguments("unmarked"), ["the deck folder unmarked exists and was not made by fsig mc"]),
        ]
        for arguments, messages in cases:
            self.assert_refused_early(folder, arguments, messages)
        self.assertFalse((folder / "cache").exists())

    def test_mc_reruns_into_its_own_deck_folder(self):
        folder = self.montecarlo_folder()
        nominal = run(["char", *self.common_montecarlo(), "-o", "nominal.lib"], folder)
        self.assertEqual(nominal.returncode, 0, nominal.stderr)

        # Make the folder, and count the samples as they finish
        first = run(self.mc_arguments("decks/inv_1"), folder)
        self.assertEqual(first.returncode, 0, first.stderr)
        for count in (10, 20, 30):
            self.assertIn(f"mc: {count} of 30 samples done\n", first.stdout)
        self.assertEqual(len(first.stdout.split("samples done")), 4)
        decks = folder / "decks/inv_1"
        written = sorted(path.name for path in decks.iterdir())
        self.assertEqual(written, sorted([".fsig-mc-decks"] + [f"sample-{k}.sp" for k in range(30)]))

        # Rerun over a stale sample deck and a file of the user's, which is kept
        (decks / "sample-30.sp").write_text("* stale deck of a larger run\n")
        (decks / "notes.txt").write_text("notes\n")
        (decks / "sample-3.sp").write_text("* edited deck\n")
        second = run(self.mc_arguments("decks/inv_1"), folder)
        self.assertEqual(second.returncode, 0, second.stderr)
        print(f"cli:   rerun: {second.stdout.strip().splitlines()[-1]}", flush=True)
        self.assertEqual(sorted(path.name for path in decks.iterdir()), sorted(written + ["notes.txt"]))
        self.assertEqual((decks / "notes.txt").read_text(), "notes\n")
        self.assertIn("Monte Carlo sample 3 of 30", (decks / "sample-3.sp").read_text())
        self.assertEqual((folder / "out.lib").read_bytes().count(b"ocv_sigma_cell_rise"), 2)

    def test_mc_outputs_differ(self):
        folder = self.montecarlo_folder()
        (folder / "nominal.lib").write_text("/* stands in for a nominal library */\n")
        (folder / "old.lib").write_text("old\n")
        os.link(folder / "old.lib", folder / "hard.lib")
        (folder / "symbolic.lib").symlink_to(folder / "old.lib")
        for output, moments in (("out.lib", "out.lib"), ("out.lib", "./out.lib"), ("old.lib", "hard.lib"),
                                ("hard.lib", "old.lib"), ("symbolic.lib", "old.lib"), ("old.lib", "symbolic.lib")):
            self.assert_refused_early(folder, self.mc_arguments("decks", output=output, moments=moments),
                                      [f"the outputs {output} and {moments} are one file"])

        # Refuse an output that is an input, in either place
        for output, moments in (("inputs/grid.toml", "out.csv"), ("out.lib", "inputs/cells.toml"),
                                ("nominal.lib", "out.csv"), ("out.lib", "models/models.spice")):
            self.assert_refused_early(folder, self.mc_arguments("decks", output=output, moments=moments),
                                      ["is the input"])

    def test_outputs_are_writable_before_any_deck_runs(self):
        folder = self.montecarlo_folder()
        (folder / "nominal.lib").write_text("/* stands in for a nominal library */\n")
        (folder / "taken").mkdir()
        for output, message in (("absent/out.lib", "the folder absent of the output absent/out.lib does not exist"),
                                ("taken", "names a directory"),
                                ("/proc/fsig-out.lib", "cannot be written in /proc")):
            self.assert_refused_early(folder, ["char", *self.common_montecarlo(), "-o", output], [message])
            self.assert_refused_early(folder, self.mc_arguments("decks", output=output), [message])
            self.assert_refused_early(folder, self.mc_arguments("decks", moments=output), [message])
        self.assert_refused_early(folder, self.mc_arguments("/proc/fsig-decks"), ["cannot be made in /proc"])

    def test_ngspice_error_names_its_line_and_deck(self):
        folder = self.montecarlo_folder()
        job = "sky130_fd_sc_hd__inv_1.tt_025C_1v80.coupled"
        deck = f"run/{job}/failed/{job}.drive"
        for netlist, card in (("unknown_model.spice", "xdut.sky130_fd_pr__nfet_nomodel xdut.w=0.65 l=0.15"),
                              ("short_device.spice", "xdut.w=0.65 l=0.15")):
            result = run(["char", *self.common_montecarlo(netlist), "-o", "out.lib"], folder)
            print(f"cli:   {result.stderr.strip()}", flush=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn(f"ngspice exited with status 1: Error: unknown subckt: xdut.x1 y a vgnd vnb {card} | "
                          "in line no. 14 from file deck.sp", result.stderr)
            self.assertIn(f"(deck {deck}.sp, log {deck}.log)", result.stderr)

            # Check that the named line of the kept deck is the netlist's broken card
            kept = (folder / f"{deck}.sp").read_text().splitlines()
            self.assertTrue(kept[13].startswith("X1 Y A VGND VNB "), kept[13])
            self.assertFalse((folder / "out.lib").exists())

    def test_netlist_of_random_bytes_is_not_text(self):
        generator = random.Random(20250)
        (self.folder / "random.spice").write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
        for command in ("ground", "reduce"):
            result = run([command, "random.spice", "--reference", "VNB", "-o", "out.spice"], self.folder)
            print(f"cli:   {result.stderr.strip()}", flush=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertRegex(result.stderr, r"random\.spice:1: line 1 is not text \(byte 0x[0-9a-f]{2} at column \d+\)")
            self.assertTrue(result.stderr.isascii())
            self.assertTrue(all(character == "\n" or character.isprintable() for character in result.stderr))
            self.assertLess(len(result.stderr), 200)
            self.assertFalse((self.folder / "out.spice").exists())

    def test_header_check_needs_a_written_library(self):
        result = run(["header-check", "--hd", "header.lib", "--hdll", "kit.lib"], self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("--written", result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=1)
