#!/usr/bin/env python3
"""Makefile dry-run tests"""
import os
import re
import shutil
import subprocess
import tempfile
import time
import tomllib
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
GRID = "grids/hd/sky130_fd_sc_hd__xnor2_1.toml"

# Run every make of the tests as a top-level make. Under make bench the tests run inside a make, whose
# variables would make each one print its directory and take on the outer make's flags.
for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
    os.environ.pop(name, None)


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


def left_out(folder):
    """Library files of the corners that the copy's pending list leaves out"""
    rows = (folder / "signoff/pending").read_text().splitlines()
    found = (re.match(r"^(hd|hdll)-(\w+?)\*?:liberty:(\w+)/present\s", row) for row in rows)
    return {f"build/lib/{m[1]}/{m[2]}/sky130_fd_sc_{m[1]}__{m[3]}.lib" for m in found if m}


def add_buf_8(folder):
    """Add the buf_8 twins to the CI sample of a copy, each on a copy of inv_1's grid"""
    cells = folder / "cells.toml"
    cells.write_text(cells.read_text().replace('twins = ["xnor2", "inv", "nand2"]\ncorners',
                                               'twins = ["xnor2", "inv", "nand2", "buf"]\ncorners'))
    for library in ("hd", "hdll"):
        grid = (folder / f"grids/{library}/sky130_fd_sc_{library}__inv_1.toml").read_text()
        (folder / f"grids/{library}/sky130_fd_sc_{library}__buf_8.toml").write_text(grid.replace("inv_1", "buf_8"))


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
        self.assertEqual(len(reduced), 6)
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

    def test_pending_leaves_a_corner_out_of_the_written_library(self):
        coupled = "-o build/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib.tmp"
        plain = "-o build/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib.tmp"
        pending = self.folder / "signoff/pending"
        rows = [row for row in pending.read_text().splitlines() if not row.startswith("hd-coupled")]
        pending.write_text("\n".join(rows + ["hd-coupled*:liberty:tt_025C_1v80/present  left out by this test"]) + "\n")
        result = dry_run(self.folder, "all")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("-o build/merged/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib.tmp", result.stdout)
        self.assertIn(plain, result.stdout)
        self.assertNotIn(coupled, result.stdout)

        # Drop the present row, and the corner is written
        pending.write_text("\n".join(rows) + "\n")
        result = dry_run(self.folder, "all")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(coupled, result.stdout)

    def test_pending_leaves_a_cell_out_of_the_written_library(self):
        # Add buf_8, which is outside the core, to the copy's CI sample on a copy of inv_1's grid
        add_buf_8(self.folder)
        pending = self.folder / "signoff/pending"
        rows = pending.read_text().splitlines()
        buf = "build/cells/hd/coupled/sky130_fd_sc_hd__buf_8.tt_025C_1v80.lib"
        pending.write_text("\n".join(rows + ["hd-coupled*:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present  "
                                             "kit median 10.01% (left out by this test)"]) + "\n")
        result = dry_run(self.folder, "all")
        self.assertEqual(result.returncode, 0, result.stderr)
        merges = [line for line in result.stdout.splitlines() if "fsig merge" in line and "hd/coupled/" in line
                  and "tt_025C_1v80" in line]
        merged = [line for line in merges if "-o build/merged/" in line]
        written = [line for line in merges if "-o build/lib/" in line]
        self.assertEqual((len(merged), len(written)), (1, 1), merges)
        self.assertIn(buf, merged[0])
        self.assertNotIn(buf, written[0])
        self.assertIn("build/cells/hd/coupled/sky130_fd_sc_hd__inv_1.tt_025C_1v80.lib", written[0])

        # Check that a core cell cannot be left out alone
        pending.write_text("\n".join(rows + ["hd-coupled*:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  "
                                             "kit median 10.01% (left out by this test)"]) + "\n")
        result = dry_run(self.folder, "all")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("core cell", result.stderr)

    def test_every_merge_names_the_commit_and_the_montecarlo_table(self):
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=SOURCE, capture_output=True, text=True,
                              check=True).stdout.strip()
        for environment, commit in (({}, "unknown"), ({"GIT_DIR": str(SOURCE / ".git")}, head)):
            result = subprocess.run(["make", "-n", "-o", "build/cmake/fsig", "full"], cwd=self.folder,
                                    capture_output=True, text=True, env={**os.environ, **environment})
            self.assertEqual(result.returncode, 0, result.stderr)
            merges = [line for line in result.stdout.replace("\\\n", " ").splitlines() if " merge " in line]
            # Merge 24 corner medians and every written library of the full sample
            self.assertEqual(len(merges), 24 + 24 - len(left_out(self.folder)), result.stdout)
            for line in merges:
                self.assertIn(f" --commit {commit} --cells cells.toml ", line)

    def test_a_written_library_follows_the_pending_list(self):
        result = subprocess.run(["make", "-p", "-n", "-o", "build/cmake/fsig", "all"], cwd=self.folder,
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        rules = {line.split(":", 1)[0]: line for line in result.stdout.splitlines()
                 if line.startswith(("build/lib/hd/plain/", "build/merged/hd/plain/")) and ": " in line}
        written = rules["build/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib"]
        merged = rules["build/merged/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib"]
        self.assertIn("signoff/pending", written.split())
        self.assertNotIn("signoff/pending", merged.split())

    def test_a_deleted_cell_library_is_built_again(self):
        # Stand in for fsig with a script that writes each -o file, and take the netlists, kit and models as built
        fake = self.folder / "fake-fsig"
        fake.write_text('#!/bin/sh\nwhile [ $# -gt 0 ]; do\n  if [ "$1" = -o ]; then echo test > "$2"; fi\n  shift\n'
                        'done\n')
        fake.chmod(0o755)
        corner, cells = "tt_025C_1v80", ("xnor2_1", "inv_1", "nand2_1")
        merged = f"build/merged/hd/plain/sky130_fd_sc_hd__{corner}.lib"
        libraries = [f"build/cells/hd/plain/sky130_fd_sc_hd__{cell}.{corner}.lib" for cell in cells]
        inputs = ([f"build/netlists/hd/plain/sky130_fd_sc_hd__{cell}.spice" for cell in cells] +
                  [f"build/kit/{lib}/{corner}.lib" for lib in ("hd", "hdll")] + ["build/models/sky130.lib.spice"])
        now = time.time()
        for path in self.folder.rglob("*"):
            if path.is_file():
                os.utime(path, (now - 1000, now - 1000))
        for age, paths in ((50, inputs), (20, libraries), (10, [merged])):
            for name in paths:
                (self.folder / name).parent.mkdir(parents=True, exist_ok=True)
                (self.folder / name).write_text("test\n")
                os.utime(self.folder / name, (now - age, now - age))
        goal = ["make", f"FSIG={fake}", "-o", str(fake), *(word for name in inputs for word in ("-o", name)), merged]

        # Leave an up-to-date library alone
        result = subprocess.run(goal, cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("is up to date", result.stdout)

        # Characterise a deleted cell again, merge again, and delete no other file
        (self.folder / libraries[1]).unlink()
        result = subprocess.run(goal, cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        characterised = [line for line in result.stdout.splitlines() if f"{fake} char " in line]
        self.assertEqual(len(characterised), 1, result.stdout)
        self.assertIn(f"-o {libraries[1]}", characterised[0])
        self.assertIn(f"{fake} merge ", result.stdout)
        for name in libraries + inputs + [merged]:
            self.assertTrue((self.folder / name).is_file(), name)

    def test_a_changed_kit_liberty_is_copied_again(self):
        kit = self.folder / "kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
        kit.parent.mkdir(parents=True)
        kit.write_text("library (kit) { }\n")
        copy = self.folder / "build/kit/hd/tt_025C_1v80.lib"
        copy.parent.mkdir(parents=True)
        copy.write_text("library (kit) { }\n")
        environment = {**os.environ, "PDK_ROOT": str(self.folder / "kit")}
        goal = ["make", "-n", "-o", "build/cmake/fsig", "build/kit/hd/tt_025C_1v80.lib"]
        for kit_time, copied in ((1000, False), (3000, True)):
            os.utime(copy, (2000, 2000))
            os.utime(kit, (kit_time, kit_time))
            result = subprocess.run(goal, cwd=self.folder, capture_output=True, text=True, env=environment)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(f"cp {kit} build/kit/hd/tt_025C_1v80.lib" in result.stdout, copied, result.stdout)

    def test_signoff_configurations_list_the_written_corners(self):
        sets = [f"--ci=hd/coupled/{corner}" for corner in ("tt_025C_1v80", "ss_n40C_1v44")]
        for config, expected, absent in (("hd-coupled", ["build/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib"],
                                          ["ss_n40C_1v44"]),
                                         ("hd-coupled-corners", ["build/merged/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80",
                                                                 "build/merged/hd/coupled/sky130_fd_sc_hd__ss_n40C_1v44"],
                                          []),
                                         ("hdll-coupled", [], ["[[corner]]"])):
            output = self.folder / f"{config}.toml"
            result = subprocess.run(["python3", "flow/signoff_corners.py", "--build", "build", "--config", config,
                                     "-o", str(output), "--left-out", "hd/coupled/ss_n40C_1v44", *sets],
                                    cwd=self.folder, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            text = output.read_text()
            for part in expected:
                self.assertIn(part, text)
            for part in absent:
                self.assertNotIn(part, text)
        result = subprocess.run(["python3", "flow/signoff_corners.py", "--build", "build", "--config", "nokit-coupled",
                                 "-o", str(self.folder / "x.toml")], cwd=self.folder, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_timed_paths_judge_every_written_library(self):
        # Take the libraries and netlists as built, so the dry run shows the gate's own command
        libraries = [f"build/lib/{lib}/{policy}/sky130_fd_sc_{lib}__{corner}.lib" for lib in ("hd", "hdll")
                     for policy in ("coupled", "plain", "grounded", "reduced")
                     for corner in ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")]
        netlists = [f"build/netlists/{lib}/{policy}/sky130_fd_sc_{lib}__{cell}.spice" for lib in ("hd", "hdll")
                    for policy in ("coupled", "plain", "grounded", "reduced")
                    for cell in ("xnor2_1", "inv_1", "nand2_1")]
        built = [word for path in libraries + netlists for word in ("-o", path)]
        result = dry_run(self.folder, *built, "timed-paths", "RUN=CI on commit 0000000")
        self.assertEqual(result.returncode, 0, result.stderr)
        command = result.stdout.replace("\\\n", " ")
        self.assertIn("scripts/timed_path.py --jobs 2", command)
        self.assertIn('--run "CI on commit 0000000"', command)
        self.assertIn("--csv build/report/timed-paths.csv", command)
        self.assertIn("--path flow/timed_path.toml --path flow/one_stage_path.toml --path flow/inv_chain_path.toml "
                      "--path flow/nand_chain_path.toml --path flow/xnor_b_high_path.toml "
                      "--path flow/xnor_b_low_path.toml", command)
        # Judge the written libraries, and none that pending leaves out
        skipped = left_out(self.folder)
        for library in libraries:
            if library in skipped:
                self.assertNotIn(f" {library}", command)
            else:
                self.assertIn(f" {library}", command)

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
        written = sorted(set(libraries) - left_out(self.folder))
        self.assertEqual(sorted(word for word in checks[0] if word.endswith(".lib")), written)

    def test_make_cell_advises_a_grid_target_that_exists(self):
        with open(self.folder / "cells.toml", "rb") as stream:
            corners = [corner["name"] for corner in tomllib.load(stream)["corner"]]

        # Advise the grid target of a cell outside the full sample, and of a full-sample cell without its grid
        (self.folder / GRID).unlink()
        for cell in ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__xnor2_1"):
            result = subprocess.run(["make", "cell", "LIB=hd", f"CELL={cell}", "CORNER=tt_025C_1v80",
                                     "POLICY=coupled"], cwd=self.folder, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            advice = re.search(r"make (grid-\S+) writes it", result.stderr)
            self.assertIsNotNone(advice, result.stderr)
            self.assertEqual(advice[1], f"grid-hd-{cell}")
            result = dry_run(self.folder, advice[1])
            self.assertEqual(result.returncode, 0, result.stderr)
            grid = [line for line in result.stdout.splitlines() if " grid " in line]
            self.assertEqual(len(grid), 1, result.stdout)
            self.assertIn(f"-o grids/hd/{cell}.toml", grid[0])
            self.assertIn("--kit-axes", grid[0])
            self.assertIn(" ".join(f"--corner {corner}" for corner in corners), grid[0])

        # Keep make grid to the full sample
        result = dry_run(self.folder, "grid")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertNotIn("buf_8", result.stdout)

    def test_make_cell_names_the_wrong_corner_or_policy(self):
        cell = ["make", "cell", "LIB=hd", "CELL=sky130_fd_sc_hd__xnor2_1"]
        cases = (("tt_025C_1v80", "wired", "policy wired", "corner",
                  "full sample in cells.toml, which holds coupled plain grounded reduced"),
                 ("nocorner", "coupled", "corner nocorner", "policy",
                  "corner table of cells.toml, which holds tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95"),
                 ("nocorner", "wired", "corner nocorner", "policy", "corner table"))
        for corner, policy, wrong, right, valid in cases:
            result = subprocess.run([*cell, f"CORNER={corner}", f"POLICY={policy}"], cwd=self.folder,
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn(f"make cell: {wrong} is not", result.stderr)
            self.assertIn(valid, result.stderr)
            self.assertNotIn(right, result.stderr.split("make cell: ")[1].split(" is not")[0])
            self.assertNotIn("fsig char", result.stdout)
        result = subprocess.run([*cell[:2], "LIB=nokit", cell[3], "CORNER=tt_025C_1v80", "POLICY=coupled"],
                                cwd=self.folder, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("library nokit is not one of hd hdll", result.stderr)

    def test_each_characterisation_is_counted_within_its_sample(self):
        with open(self.folder / "cells.toml", "rb") as stream:
            table = tomllib.load(stream)

        def count(sample):
            at = {corner: sample.get("policies_at", {}).get(corner, sample["policies"])
                  for corner in sample["corners"]}
            return sum(len(policies) for policies in at.values()) * 2 * len(sample["twins"])

        def progress(result):
            self.assertEqual(result.returncode, 0, result.stderr)
            found = [re.search(r'^echo "fsig: cell (\d+) of (\d+): (\w+) (\w+) (\w+) (\w+)"$', line)
                     for line in result.stdout.splitlines() if "fsig: cell" in line]
            self.assertTrue(all(found), result.stdout)
            return [(int(line[1]), int(line[2]), line[3], line[4], line[5], line[6]) for line in found]

        # Number the CI sample for make all and the full sample for make full, each from 1 to its size
        for goal, sample in (("all", "ci"), ("full", "full")):
            lines = progress(dry_run(self.folder, goal))
            size = count(table[sample])
            self.assertEqual(sorted(line[0] for line in lines), list(range(1, size + 1)), goal)
            self.assertEqual({line[1] for line in lines}, {size}, goal)
            self.assertEqual(len({line[2:] for line in lines}), size, goal)
        self.assertIn((1, count(table["ci"]), "hd", "coupled", "sky130_fd_sc_hd__xnor2_1", "tt_025C_1v80"),
                      progress(dry_run(self.folder, "all")))

        # Skip the number of a cell that is up to date, and keep the others
        done = "build/cells/hd/coupled/sky130_fd_sc_hd__xnor2_1.tt_025C_1v80.lib"
        numbers = sorted(line[0] for line in progress(dry_run(self.folder, "-o", done, "all")))
        self.assertEqual(numbers, list(range(2, count(table["ci"]) + 1)))

        # Count one for make cell
        result = dry_run(self.folder, "cell", "LIB=hdll", "CELL=sky130_fd_sc_hdll__inv_1", "CORNER=ss_n40C_1v44",
                         "POLICY=grounded")
        self.assertEqual(progress(result), [(1, 1, "hdll", "grounded", "sky130_fd_sc_hdll__inv_1", "ss_n40C_1v44")])

        # Say so when a cell outside the sample is built by its file name
        grid = (self.folder / "grids/hd/sky130_fd_sc_hd__inv_1.toml").read_text()
        (self.folder / "grids/hd/sky130_fd_sc_hd__buf_8.toml").write_text(grid.replace("inv_1", "buf_8"))
        result = dry_run(self.folder, "build/cells/hd/coupled/sky130_fd_sc_hd__buf_8.tt_025C_1v80.lib")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn('echo "fsig: cell outside the CI sample: hd coupled sky130_fd_sc_hd__buf_8 tt_025C_1v80"',
                      result.stdout)

    def summary(self, goal):
        """Lines that make prints for the goal when every prerequisite is taken as built"""
        database = subprocess.run(["make", "-p", "-n", "-o", "build/cmake/fsig", goal], cwd=self.folder,
                                  capture_output=True, text=True)
        self.assertEqual(database.returncode, 0, database.stderr)
        rule = next(line for line in database.stdout.splitlines() if line.startswith(f"{goal}: "))
        built = [word for path in rule.split(":", 1)[1].split() for word in ("-o", path)]
        result = subprocess.run(["make", *built, goal], cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertNotIn("fsig: cell", result.stdout)
        return result.stdout.splitlines()

    def test_the_flow_ends_with_the_written_and_left_out_libraries(self):
        # Add buf_8 to both samples of the copy, and leave out two corners and buf_8 at tt
        add_buf_8(self.folder)
        rows = ["hd-coupled*:liberty:ss_n40C_1v44/present", "hdll-plain*:liberty:ff_100C_1v95/present",
                "hd-coupled*:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present"]
        (self.folder / "signoff/pending").write_text("".join(f"{row}  left out by this test\n" for row in rows))
        with open(self.folder / "cells.toml", "rb") as stream:
            table = tomllib.load(stream)

        # Expect every written library, each left-out corner and cell with its merged library and row, and then
        # every corner that the sample does not build, with the row that leaves it out
        rows_of = {"hd/coupled/sky130_fd_sc_hd__ss_n40C_1v44.lib": 1,
                   "hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib": 2}
        for goal, sample, name, folder, left in (("all", "ci", "CI", "build", 1),
                                                 ("full", "full", "full", "build/full", 2)):
            at = table[sample].get("policies_at", {})
            sets = [f"{lib}/{policy}/sky130_fd_sc_{lib}__{corner}.lib" for corner in table[sample]["corners"]
                    for policy in at.get(corner, table[sample]["policies"]) for lib in ("hd", "hdll")]
            written = [f"  {folder}/lib/{path}" for path in sets if path not in rows_of]
            corners = [f"  {folder}/merged/{path} (signoff/pending:{number} {rows[number - 1]})"
                       for path, number in rows_of.items() if path in sets]
            self.assertEqual(len(corners), left)
            unbuilt = [f"  {lib} {policy} {corner}" + (f" (signoff/pending:1 {rows[0]})"
                                                       if (lib, policy, corner) == ("hd", "coupled", "ss_n40C_1v44")
                                                       else "")
                       for corner in table[sample]["corners"] for policy in table[sample]["policies"]
                       if policy not in at.get(corner, table[sample]["policies"]) for lib in ("hd", "hdll")]
            ending = ([f"fsig: the {name} sample does not build {len(unbuilt)} corners of its libraries and policies, "
                       "which make full builds:", *unbuilt] if unbuilt else
                      [f"fsig: the {name} sample builds every corner of its libraries and policies"])
            expected = [f"fsig: {len(written)} libraries written for the {name} sample:", *written,
                        f"fsig: signoff/pending leaves {left} corner{'s' if left > 1 else ''} and 1 cell of the {name} "
                        "sample out, merged only in:", *corners,
                        f"  sky130_fd_sc_hd__buf_8 in {folder}/merged/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib "
                        f"(signoff/pending:3 {rows[2]})", *ending]
            self.assertEqual(self.summary(goal), expected, goal)
        self.assertIn("  hd coupled ss_n40C_1v44 (signoff/pending:1 hd-coupled*:liberty:ss_n40C_1v44/present)",
                      self.summary("all"))

    def test_the_flow_names_every_pending_row_of_the_sample(self):
        # Leave out two corners and a cell where CI does not build, as the committed list does, and a cell that
        # neither sample holds
        rows = ["hd-coupled*:liberty:ss_n40C_1v44/present", "hdll-reduced*:liberty:ff_100C_1v95/present",
                "hd-grounded*:liberty:sky130_fd_sc_hd__buf_8/ss_n40C_1v44/present",
                "hd-plain*:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present"]
        (self.folder / "signoff/pending").write_text("".join(f"{row}  left out by this test\n" for row in rows))
        lines = self.summary("all")
        heading = "fsig: signoff/pending leaves 0 corners and 0 cells of the CI sample out"
        self.assertIn(heading, lines)
        ending = lines[lines.index(heading) + 1:]
        self.assertEqual(ending[0], "fsig: the CI sample does not build 12 corners of its libraries and policies, "
                                    "which make full builds:")
        self.assertEqual(len(ending), 1 + 12 + 2, lines)
        self.assertIn(f"  hd coupled ss_n40C_1v44 (signoff/pending:1 {rows[0]})", ending)
        self.assertIn(f"  hdll reduced ff_100C_1v95 (signoff/pending:2 {rows[1]})", ending)
        self.assertIn(f"  hd grounded ss_n40C_1v44 (signoff/pending:3 {rows[2]})", ending)
        self.assertIn("  hdll coupled ss_n40C_1v44", ending)
        self.assertEqual(ending[-2:], ["fsig: signoff/pending has 1 row outside the CI sample:",
                                       f"  signoff/pending:4 {rows[3]}"])

        # Build every corner in the full sample, and name both rows of the cell outside it
        lines = self.summary("full")
        self.assertIn("fsig: the full sample builds every corner of its libraries and policies", lines)
        self.assertEqual(lines[-3:], ["fsig: signoff/pending has 2 rows outside the full sample:",
                                      f"  signoff/pending:3 {rows[2]}", f"  signoff/pending:4 {rows[3]}"])

    def test_make_report_writes_under_build_only(self):
        result = dry_run(self.folder, "report", "RUN=test")
        self.assertEqual(result.returncode, 0, result.stderr)
        command = result.stdout.replace("\\\n", " ")
        self.assertIn("--markdown build/report/policy-shifts.md", command)
        self.assertIn("--csv build/report/policy-shifts.csv", command)
        self.assertFalse(re.search(r"(^|[\s'\"])reports/", command), command)

    def test_reports_update_copies_every_report_or_none(self):
        names = ("policy-shifts", "timed-paths", "sigma-xnor2_1", "signoff")
        before = {name: (self.folder / f"reports/{name}.md").read_text()
                  for name in names if (self.folder / f"reports/{name}.md").is_file()}
        report = self.folder / "build/report"
        report.mkdir(parents=True)
        for name in names[:3]:
            (report / f"{name}.md").write_text(f"# {name} of this test\n")

        # Refuse while one report is missing, and copy none
        result = subprocess.run(["make", "reports-update"], cwd=self.folder, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("build/report/signoff.md is missing; the signoff figures stage of .ci/run writes it",
                      result.stderr)
        after = {name: (self.folder / f"reports/{name}.md").read_text()
                 for name in names if (self.folder / f"reports/{name}.md").is_file()}
        self.assertEqual(after, before)

        # Copy all four once every one is there
        (report / "signoff.md").write_text("# signoff of this test\n")
        result = subprocess.run(["make", "reports-update"], cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        for name in names:
            self.assertEqual((self.folder / f"reports/{name}.md").read_text(), f"# {name} of this test\n")
        self.assertEqual(list((self.folder / "reports").glob("*.tmp")), [])


if __name__ == "__main__":
    unittest.main(verbosity=1)
