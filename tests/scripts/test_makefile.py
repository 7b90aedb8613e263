#!/usr/bin/env python3
"""Makefile dry-run tests"""
import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
GRID = "grids/hd/sky130_fd_sc_hd__xnor2_1.toml"


def copy_tree(target):
    """Copy the source files without the build, so the dry run sees no build of its own"""
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=SOURCE,
                           capture_output=True, text=True, check=True)
    for name in files.stdout.split():
        if not (SOURCE / name).is_file():
            continue
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(SOURCE / name, destination)


def dry_run(folder, *goals):
    # -o keeps make from rebuilding fsig, which the copy has no build of
    return subprocess.run(["make", "-n", "-o", "build/cmake/fsig", *goals], cwd=folder, capture_output=True,
                          text=True)


class MakefileTest(unittest.TestCase):
    def setUp(self):
        print(f"make: {self._testMethodName}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        copy_tree(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_cells_are_built_on_their_grid_file(self):
        result = dry_run(self.folder, "all")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(f"--grid {GRID}", result.stdout)
        self.assertNotIn("--kit-axes", result.stdout)

    def test_a_missing_grid_file_stops_the_build(self):
        (self.folder / GRID).unlink()
        result = dry_run(self.folder, "all")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(GRID, result.stderr)
        self.assertNotIn("fsig char", result.stdout)

    def test_make_grid_starts_from_the_kit_axes_on_purpose(self):
        result = dry_run(self.folder, "grid")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("--kit-axes", result.stdout)
        self.assertIn("--policy coupled --policy plain --policy grounded --policy reduced", result.stdout)

    def test_every_reduced_netlist_is_checked(self):
        result = dry_run(self.folder, "all")
        self.assertEqual(result.returncode, 0, result.stderr)
        reduced = [line for line in result.stdout.splitlines() if " reduce " in line]
        checked = [line for line in result.stdout.splitlines() if " check-reduction " in line]
        self.assertEqual(len(reduced), 2)
        self.assertEqual(len(checked), len(reduced))
        for line in reduced:
            output = line.split(" -o ")[1].split()[0]
            self.assertTrue(any(f"--reduced {output}" in check for check in checked), output)

    def test_signoff_plants_the_faults_once(self):
        result = dry_run(self.folder, "signoff")
        self.assertEqual(result.returncode, 0, result.stderr)
        runs = [part for part in result.stdout.replace("\\\n", " ").split(";") if "signoff run" in part]
        self.assertEqual(len(runs), 8)
        self.assertEqual(sum("faults=all" in run for run in runs), 1)
        self.assertEqual(sum("faults=none" in run for run in runs), 3)

    def test_an_unknown_policy_is_refused(self):
        cells = self.folder / "cells.toml"
        cells.write_text(cells.read_text().replace('"reduced"]', '"reduced", "nopolicy"]'))
        result = dry_run(self.folder, "all")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("CI policy nopolicy", result.stderr)

    def test_mapping_checks_every_written_library(self):
        with open(self.folder / "cells.toml", "rb") as stream:
            ci = tomllib.load(stream)["ci"]
        libraries = [f"build/lib/{lib}/{policy}/sky130_fd_sc_{lib}__{corner}.lib" for lib in ("hd", "hdll")
                     for policy in ci["policies"] for corner in ci["corners"]]

        # Take the libraries as built, so the dry run shows the check alone
        old = [option for library in libraries for option in ("-o", library)]
        result = dry_run(self.folder, *old, "mapping")
        self.assertEqual(result.returncode, 0, result.stderr)
        checks = [line.split() for line in result.stdout.splitlines() if "scripts/check_mapping.py" in line]
        self.assertEqual(len(checks), 1)
        self.assertEqual(sorted(word for word in checks[0] if word.endswith(".lib")), sorted(libraries))


if __name__ == "__main__":
    unittest.main(verbosity=1)
