#!/usr/bin/env python3
"""Tests of the sigma report"""
import subprocess
import sys
import tempfile
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[2]
SCRIPT = SOURCE / "scripts" / "sigma_report.py"
HEADER = ("cell,related_pin,timing_sense,when,table,slew_ns,load_pf,samples,nominal_ns,mean_ns,deviation_ns,"
          "skewness,early_ns,late_ns")
SLEWS = (0.01, 0.1, 0.5, 1.5)
LOADS = (0.0005, 0.002, 0.01, 0.07)


def moments_text(library, policy, scale):
    """A moments file of one arc whose every sigma names its point"""
    lines = [HEADER]
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                early = scale * (1 + i + 10 * j) * 1e-3
                lines.append(f"sky130_fd_sc_{library}__xnor2_1,A,negative_unate,!B,{table},{slew},{load},100,0.1,"
                             f"0.1,0.002,0.1,{early},{early * 1.5}")
    return "\n".join(lines) + "\n"


def write_all(folder, change=None):
    for library in ("hd", "hdll"):
        for number, policy in enumerate(("coupled", "plain", "grounded", "reduced"), start=1):
            path = Path(folder) / library / policy / f"sky130_fd_sc_{library}__xnor2_1.tt_025C_1v80.csv"
            path.parent.mkdir(parents=True, exist_ok=True)
            text = moments_text(library, policy, number)
            if change and change[0] == (library, policy):
                text = change[1](text)
                if text is None:
                    path.unlink(missing_ok=True)
                    continue
            path.write_text(text)


def run(folder):
    output = Path(folder) / "sigma.md"
    result = subprocess.run([sys.executable, str(SCRIPT), "--moments",
                             str(Path(folder) / "{library}/{policy}/sky130_fd_sc_{library}__{cell}.tt_025C_1v80.csv"),
                             "--markdown", str(output), "--run", "a test run"], capture_output=True, text=True)
    return result, (output.read_text() if output.exists() else "")


def main():
    failures = 0

    def check(name, condition, detail=""):
        nonlocal failures
        print(f"sigma-report test: {name}: {'pass' if condition else 'FAIL ' + detail}", flush=True)
        failures += 0 if condition else 1

    # A full set gives each policy's figure at the three chosen points
    with tempfile.TemporaryDirectory() as folder:
        write_all(folder)
        result, text = run(folder)
        check("a full set passes", result.returncode == 0, result.stderr)
        check("the run is named", "Run: a test run." in text)
        row = [line for line in text.splitlines() if line.startswith("| A negative when !B | cell_rise | 0.5 | 10 |")]
        check("the centre entry (2, 2) carries every policy", len(row) == 2 and
              "| 23.00 / 34.50 | 46.00 / 69.00 | 69.00 / 103.50 | 92.00 / 138.00 |" in row[0], str(row))
        check("the largest corner is reported", "| A negative when !B | cell_fall | 1.5 | 70 |" in text)
        check("transition tables are left out", "rise_transition" not in text)

    # A missing policy, a garbled number, a missing point and a repeated entry each fail
    cases = {
        "a missing policy file": (("hdll", "reduced"), lambda text: None),
        "a garbled number": (("hd", "plain"), lambda text: text.replace(",0.002,0.003\n", ",0.002,abc\n", 1)),
        "a missing point": (("hd", "grounded"), lambda text: "\n".join(
            line for line in text.splitlines() if not line.startswith(
                "sky130_fd_sc_hd__xnor2_1,A,negative_unate,!B,cell_rise,0.5,0.01,")) + "\n"),
        "a repeated entry": (("hdll", "coupled"), lambda text: text + text.splitlines()[1] + "\n"),
        "a wrong header": (("hd", "coupled"), lambda text: text.replace("late_ns", "late", 1)),
    }
    for name, change in cases.items():
        with tempfile.TemporaryDirectory() as folder:
            write_all(folder, change)
            result, _ = run(folder)
            check(f"{name} fails", result.returncode != 0 and "sigma-report: FAIL" in result.stderr, result.stderr)

    print(f"sigma-report test: {failures} failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
