#!/usr/bin/env python3
"""fsig char and grid stopped by SIGINT and SIGTERM"""
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
FSIG = Path(sys.argv.pop(1) if len(sys.argv) > 1 else SOURCE / "build/cmake/fsig").resolve()
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS = PDK / "sky130A/libs.tech/combined/sky130.lib.spice"
CELL = "sky130_fd_sc_hd__xnor2_1"
POLLS = 3000

# Stand-in ngspice, first on PATH. It answers --version as the real one does, so that the cache keys
# of both agree, runs drive decks on the real one when asked to, and blocks on every other deck, ignoring
# SIGINT and SIGTERM when asked to.
STAND_IN = """#!/bin/sh
# Stand-in ngspice, written by tests/scripts/test_interrupt.py
case "$1" in --version) exec {real} --version ;; esac
for deck; do :; done
if [ -n "$FSIG_TEST_REAL_DRIVE" ] && grep -q '^\\* drive of state' "$deck"; then exec {real} "$@"; fi
if [ -n "$FSIG_TEST_IGNORE" ]; then trap '' INT TERM; fi
echo $$ >> "$FSIG_TEST_PIDS"
exec sleep infinity
"""


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


class InterruptTest(unittest.TestCase):
    def setUp(self):
        print(f"interrupt: {self._testMethodName}", flush=True)
        real = shutil.which("ngspice")
        self.assertIsNotNone(real, "ngspice is not on PATH")
        for path in (KIT, MODELS):
            self.assertTrue(path.is_file(), f"{path} is missing")
        self.folder = Path(tempfile.mkdtemp())
        self.children = []

        # Put the stand-in first on PATH, and let SIGINT reach fsig even when this test was started with it ignored
        bin_folder = self.folder / "bin"
        bin_folder.mkdir()
        (bin_folder / "ngspice").write_text(STAND_IN.format(real=real))
        (bin_folder / "ngspice").chmod(0o755)
        self.pids = self.folder / "pids"
        self.stand_in_env = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", FSIG_WORKERS="2",
                                 FSIG_TEST_PIDS=str(self.pids))
        self.real_env = dict(os.environ, FSIG_WORKERS="2")
        self.saved_sigint = signal.signal(signal.SIGINT, signal.default_int_handler)

        cases = SOURCE / "tests/cases/netlist"
        shutil.copyfile(cases / f"{CELL}.coupled.spice", self.folder / "coupled.spice")
        shutil.copyfile(cases / f"{CELL}.plain.spice", self.folder / "plain.spice")
        shutil.copyfile(SOURCE / "tests/cases/corner/cells.toml", self.folder / "cells.toml")
        (self.folder / "grid.toml").write_text(
            f'cell = "{CELL}"\n[tt_025C_1v80]\nslew = [0.01, 0.1]\nload = [0.001, 0.002]\n')

    def tearDown(self):
        signal.signal(signal.SIGINT, self.saved_sigint)

        # Leave no process behind, even when a check failed
        for pid in self.read_pids():
            if alive(pid):
                os.kill(pid, signal.SIGKILL)
        for child in self.children:
            if child.poll() is None:
                child.kill()
                child.wait()
        shutil.rmtree(self.folder)

    def common_arguments(self):
        return ["--cell", CELL, "--cells", "cells.toml", "--models", str(MODELS), "--kit-lib", str(KIT),
                "--header-lib", str(KIT), "--corner", "tt_025C_1v80", "--run-root", "run", "--cache", "cache"]

    def char_arguments(self):
        return ["char", *self.common_arguments(), "--grid", "grid.toml", "--netlist", "plain.spice",
                "--policy", "plain", "--library-name", "test", "-o", "out.lib"]

    def start(self, arguments, env):
        child = subprocess.Popen([str(FSIG), *arguments], cwd=self.folder, env=env, stdout=subprocess.PIPE,
                                 stderr=subprocess.PIPE, text=True)
        self.children.append(child)
        return child

    def read_pids(self):
        if not self.pids.exists():
            return []
        text = self.pids.read_text()
        return [int(line) for line in text[:text.rfind("\n") + 1].split()]

    def wait_for_stand_ins(self, child, count):
        """Poll a bounded number of times until count stand-ins have noted their pids"""
        for _ in range(POLLS):
            pids = self.read_pids()
            if len(pids) >= count:
                return pids
            if child.poll() is not None:
                self.fail(f"fsig ended before {count} decks started:\n{child.stderr.read()}")
            time.sleep(0.05)
        self.fail(f"{count} stand-ins never started")

    def stop(self, child, *signal_numbers):
        """Send the signals, then poll a bounded number of times for fsig to end"""
        for signal_number in signal_numbers:
            child.send_signal(signal_number)
        for _ in range(POLLS):
            if child.poll() is not None:
                return child.communicate()
            time.sleep(0.05)
        self.fail("fsig did not end after the signal")

    def assert_nothing_written(self, output):
        left = [path.name for path in self.folder.iterdir() if path.name.startswith(output)]
        self.assertEqual(left, [])
        if (self.folder / "cache").exists():
            self.assertEqual([name for name in files_under(self.folder / "cache") if ".tmp" in name], [])

    def assert_cache_readable(self):
        for name in files_under(self.folder / "cache"):
            text = (self.folder / "cache" / name).read_text()
            key = Path(name).stem
            self.assertTrue(text.startswith("fsig-cache 2\n"), name)
            self.assertTrue(text.endswith(f"end {key}\n"), name)

    def test_sigint_stops_char_and_a_rerun_completes(self):
        # Run the drive deck for real, so that the cache holds one entry, and block on the grid deck
        child = self.start(self.char_arguments(), dict(self.stand_in_env, FSIG_TEST_REAL_DRIVE="1"))
        pids = self.wait_for_stand_ins(child, 1)
        cached = files_under(self.folder / "cache")
        print(f"interrupt: stand-in {pids[0]} runs the grid deck, the cache holds {len(cached)} entry", flush=True)
        self.assertEqual(len(cached), 1)
        stdout, stderr = self.stop(child, signal.SIGINT)
        print(stderr, end="", flush=True)

        # Check the status, the account of what was left, and that nothing was written
        self.assertEqual(child.returncode, 130)
        self.assertIn("stopped by SIGINT", stderr)
        self.assertIn(f"ngspice stopped while running {CELL}.tt_025C_1v80.plain\n", stderr)
        self.assertIn("no library was written to out.lib", stderr)
        self.assertIn(f"{CELL}.tt_025C_1v80.plain.drive ran", stdout)
        self.assertFalse(alive(pids[0]), f"stand-in {pids[0]} still runs")
        self.assert_nothing_written("out.lib")
        self.assertEqual(files_under(self.folder / "cache"), cached)

        # Run again on the real ngspice, which takes the drive from the cache and writes the library
        print("interrupt: rerun on the real ngspice", flush=True)
        rerun = self.start(self.char_arguments(), self.real_env)
        stdout, stderr = rerun.communicate()
        self.assertEqual(rerun.returncode, 0, stderr)
        self.assertIn(f"{CELL}.tt_025C_1v80.plain.drive cached", stdout)
        self.assertIn(f"{CELL}.tt_025C_1v80.plain ran", stdout)
        library = (self.folder / "out.lib").read_text()
        self.assertTrue(library.startswith("/* Generated by fsig char"))
        self.assertEqual(len(files_under(self.folder / "cache")), 2)
        self.assert_cache_readable()

        # Read every deck back from the cache into the same library
        again = self.start(self.char_arguments(), self.real_env)
        stdout, stderr = again.communicate()
        self.assertEqual(again.returncode, 0, stderr)
        self.assertEqual(stdout.count(" cached on worker"), 2)
        self.assertEqual((self.folder / "out.lib").read_text(), library)

    def test_sigterm_stops_every_running_deck_of_grid(self):
        arguments = ["grid", *self.common_arguments(), "--kit-axes", "--netlist", "{policy}.spice",
                     "--policy", "coupled", "--policy", "plain", "-o", "axes.toml"]
        child = self.start(arguments, self.stand_in_env)
        pids = self.wait_for_stand_ins(child, 2)
        print(f"interrupt: stand-ins {pids} run the drive decks", flush=True)
        stdout, stderr = self.stop(child, signal.SIGTERM)
        print(stderr, end="", flush=True)

        self.assertEqual(child.returncode, 143)
        self.assertIn("stopped by SIGTERM", stderr)
        for policy in ("coupled", "plain"):
            self.assertIn(f"{CELL}.tt_025C_1v80.{policy}.drive", stderr)
        self.assertIn("tt_025C_1v80 refinement: ngspice stopped while running", stderr)
        self.assertIn("no grid file was written to axes.toml", stderr)
        for pid in pids:
            self.assertFalse(alive(pid), f"stand-in {pid} still runs")
        self.assert_nothing_written("axes.toml")
        self.assertEqual(files_under(self.folder / "cache") if (self.folder / "cache").exists() else [], [])

    def test_a_second_signal_kills_a_deck_that_ignores_the_first(self):
        # Send SIGTERM after SIGINT, as two signals of one kind can merge into one while pending
        child = self.start(self.char_arguments(), dict(self.stand_in_env, FSIG_TEST_IGNORE="1"))
        pids = self.wait_for_stand_ins(child, 1)
        stdout, stderr = self.stop(child, signal.SIGINT, signal.SIGTERM)
        print(stderr, end="", flush=True)

        self.assertEqual(child.returncode, 130)
        self.assertIn(f"ngspice stopped while running {CELL}.tt_025C_1v80.plain.drive\n", stderr)
        self.assertIn(f"not started: {CELL}.tt_025C_1v80.plain, the grid deck", stderr)
        self.assertIn("no library was written to out.lib", stderr)
        self.assertFalse(alive(pids[0]), f"stand-in {pids[0]} still runs")
        self.assert_nothing_written("out.lib")


if __name__ == "__main__":
    unittest.main(verbosity=1)
