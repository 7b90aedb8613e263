#!/usr/bin/env python3
"""Kit median of every characterised cell and corner, against the cells and corners that signoff/pending leaves out"""
import argparse
import csv
import json
import math
import re
import shlex
import statistics
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(SOURCE / "flow"))
from present_rows import RowError, core_cells, read_present_rows, short_name  # noqa: E402

FOLDER = re.compile(r"^(hd|hdll)-(coupled|plain|grounded|reduced)(-full)?-corners$")
FIGURE = re.compile(r"^kit_median_error_(.+)_(extracted|plain)_pct$")
FULL_RUN = re.compile(r"\((make corner-medians-full on commit [0-9a-f]+)\)")

# Check statuses of a signoff report: an error is a check that could not run, and open is a failure on the
# pending list
CHECK_STATUSES = ("pass", "fail", "error", "open", "n/a")

# Signoff's library median and the median recomputed from its reference table differ only by the
# table's rounding of each delay to 0.1 fs
AGREEMENT_PCT = 0.01


class MedianError(Exception):
    pass


def read_bounds(library):
    """Median bounds of the library's locked limits, by netlist class"""
    with (SOURCE / "signoff" / f"{library}.limits.toml").open("rb") as stream:
        limits = tomllib.load(stream)["limits"]
    return {"extracted": float(limits["reference_extracted_pct"]), "plain": float(limits["reference_plain_pct"])}


def read_samples(path):
    """Cells of the CI and the full sample, by library"""
    with Path(path).open("rb") as stream:
        table = tomllib.load(stream)
    twins = {twin["function"]: twin for twin in table["twin"]}
    return {sample: {library: [twins[name][library] for name in table[key]["twins"]] for library in ("hd", "hdll")}
            for sample, key in (("ci", "ci"), ("full", "full"))}


def read_config_corners(path):
    """Corners that a corners configuration gives signoff"""
    path = Path(path)
    if not path.is_file():
        raise MedianError(f"{path} does not exist, so the corners of the run are not known")
    try:
        with path.open("rb") as stream:
            corners = [entry["name"] for entry in tomllib.load(stream).get("corner", [])]
    except (tomllib.TOMLDecodeError, KeyError, TypeError):
        raise MedianError(f"{path} is not a corner list")
    if not corners:
        raise MedianError(f"{path} gives no corner")
    return corners


def read_reference(path):
    """Relative errors in percent, by cell, over one reference CSV"""
    path = Path(path)
    if not path.is_file():
        raise MedianError(f"{path} does not exist")
    errors = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"cell", "own_ps", "kit_ps"} <= set(reader.fieldnames):
            raise MedianError(f"{path}: no cell, own_ps and kit_ps columns")
        for number, row in enumerate(reader, start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise MedianError(f"{path}:{number}: garbled values {row.get('own_ps')!r}, {row.get('kit_ps')!r}")
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0 or not row["cell"]:
                raise MedianError(f"{path}:{number}: unusable row {row['cell']!r}, {own}, {kit}")
            errors.setdefault(row["cell"], []).append(100.0 * (own - kit) / kit)
    if not errors:
        raise MedianError(f"{path} holds no entry")
    return errors


def median_of(errors):
    """Median of the absolute and of the signed errors"""
    return statistics.median(abs(error) for error in errors), statistics.median(errors)


def check_verdict(folder):
    """Refuse a run whose report is missing or garbled, or in which a check other than reference failed"""
    path = folder / "report.json"
    if not path.is_file():
        raise MedianError(f"{path} does not exist; the corners run did not finish")
    try:
        report = json.loads(path.read_text())
        verdict, checks, figures = report["verdict"], report["checks"], report["figures"]
    except (ValueError, KeyError, TypeError):
        raise MedianError(f"{path} is not a signoff report with a verdict, checks and figures")
    if verdict not in ("PASS", "OPEN", "PARTIAL", "FAIL"):
        raise MedianError(f"{path}: verdict {verdict!r}")
    if not isinstance(checks, dict):
        raise MedianError(f"{path}: checks is not a table of checks")

    # Refuse a check whose status is missing or not one that signoff writes
    for name, check in checks.items():
        if not isinstance(check, dict):
            raise MedianError(f"{path}: check {name} is {check!r}, not a check entry")
        if "status" not in check:
            raise MedianError(f"{path}: check {name} has no status")
        if check["status"] not in CHECK_STATUSES:
            raise MedianError(f"{path}: check {name} has status {check['status']!r}, which is none of "
                              f"{', '.join(CHECK_STATUSES)}")
    if checks.get("reference", {}).get("status") not in ("pass", "fail", "open"):
        raise MedianError(f"{path}: the reference check did not run")
    others = [f"{name} ({check['status']})" for name, check in checks.items()
              if name != "reference" and check["status"] in ("fail", "error")]
    if others:
        raise MedianError(f"{path}: checks other than reference failed or could not run: {', '.join(others)}")
    if verdict == "FAIL" and checks["reference"]["status"] != "fail":
        raise MedianError(f"{path}: the verdict is FAIL, but the reference check passed")
    return figures


def read_run(folder, config_dir, samples):
    """Library, policy and one row per corner given to the run, each with its cells' medians"""
    folder = Path(folder)
    found = FOLDER.match(folder.name)
    if not found:
        raise MedianError(f"{folder} is not a build/signoff/LIB-POLICY-corners or LIB-POLICY-full-corners folder")
    library, policy, full = found.groups()
    figures = check_verdict(folder)
    corners = read_config_corners(Path(config_dir) / f"{folder.name}.toml")
    cells = samples["full" if full else "ci"][library]

    # Find the figure of every corner that the run was given, and no other
    given = {}
    for name, value in figures.items():
        figure = FIGURE.match(name)
        if not figure:
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MedianError(f"{folder}: figure {name} is {value!r}")
        if figure.group(1) not in corners:
            raise MedianError(f"{folder}: figure {name} is of a corner that the run was not given")
        given[figure.group(1)] = (figure.group(2), float(value))
    missing = [corner for corner in corners if corner not in given]
    if missing:
        raise MedianError(f"{folder}: no kit median figure for {', '.join(missing)}, which the run was given")

    rows = []
    for corner in corners:
        kind, median = given[corner]
        errors = read_reference(folder / "models" / f"reference.{corner}.csv")

        # Check that every cell of the sample has entries, and that the table gives signoff's median
        absent = [cell for cell in cells if cell not in errors]
        if absent:
            raise MedianError(f"{folder}: reference.{corner}.csv has no entry of {', '.join(absent)}")
        extra = sorted(set(errors) - set(cells))
        if extra:
            raise MedianError(f"{folder}: reference.{corner}.csv has entries of {', '.join(extra)}, "
                              "which are not in the sample")
        whole, signed = median_of([error for cell in cells for error in errors[cell]])
        if abs(whole - median) > AGREEMENT_PCT:
            raise MedianError(f"{folder}: reference.{corner}.csv gives a median of {whole:.4f}% and signoff "
                              f"{median:.4f}%")
        rows.append({"library": library, "policy": policy, "corner": corner, "kind": kind, "median": median,
                     "signed": signed, "cells": {cell: median_of(errors[cell]) for cell in cells}})
    return rows


def judge_corner(row, bound, core, present):
    """Verdict of each cell of one corner, and the failures among them. A core cell that misses
    leaves the corner out whole, named in its row with its median; a cell outside the core that
    misses is left out alone with its median"""
    key = (row["library"], row["policy"], row["corner"])
    corner_row = present.get(key + (None,))
    missing_core = {cell: values[0] for cell, values in row["cells"].items()
                    if short_name(cell) in core and values[0] > bound}
    verdicts, failures = {}, []

    # Judge the corner as a whole by its core
    if missing_core and corner_row is None:
        failures.append(f"core cells {', '.join(sorted(map(short_name, missing_core)))} miss the {bound:g}% bound, "
                        f"so the corner must stand out whole: {row['library']}-{row['policy']}:liberty:"
                        f"{row['corner']}/present naming them")
    if not missing_core and corner_row is not None:
        failures.append(f"every core cell meets the {bound:g}% bound, but the corner stands out whole in pending "
                        f"line {corner_row['line']}; write it and leave out only the cells that miss")
    for cell, median in missing_core.items():
        quoted = f"{short_name(cell)} {median:.2f}%"
        if corner_row is not None and quoted not in corner_row["reason"]:
            failures.append(f"pending line {corner_row['line']} must name the core cell with its median: {quoted}")

    # Judge each cell against its own row
    for cell, (median, _) in row["cells"].items():
        cell_row = present.get(key + (cell,))
        meets = median <= bound
        if corner_row is not None:
            verdicts[cell] = "left out with its corner"
            if cell_row is not None:
                failures.append(f"pending line {cell_row['line']} leaves out {short_name(cell)} at a corner that is "
                                "out whole; remove it")
            continue
        if short_name(cell) in core:
            verdicts[cell] = "written"
            continue
        if meets and cell_row is not None:
            failures.append(f"{short_name(cell)} meets the {bound:g}% bound but stands in pending line "
                            f"{cell_row['line']}; write it")
        elif not meets and cell_row is None:
            failures.append(f"{short_name(cell)} misses the {bound:g}% bound at {median:.2f}% but is written; list "
                            f"{row['library']}-{row['policy']}:liberty:{cell}/{row['corner']}/present")
        elif not meets and f"kit median {median:.2f}%" not in cell_row["reason"]:
            failures.append(f"pending line {cell_row['line']} must give the measured kit median {median:.2f}%")
        verdicts[cell] = "left out alone" if not meets else "written"
    return verdicts, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff/LIB-POLICY-corners or LIB-POLICY-full-corners folders")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--cells", default=str(SOURCE / "cells.toml"))
    parser.add_argument("--timed-path", default=str(SOURCE / "flow" / "timed_path.toml"))
    parser.add_argument("--config-dir", required=True, help="folder of the generated signoff configurations")
    parser.add_argument("--every-row", action="store_true",
                        help="fail when a present row is not measured by the given runs")
    parser.add_argument("--markdown", required=True)
    parser.add_argument("--run", required=True, help="command, commit and date of the run")
    arguments = parser.parse_args()

    # Judge every cell of every corner of every run
    lines, failures, measured = [], 0, set()
    try:
        present = {(row["library"], row["policy"], row["corner"], row["cell"]): row
                   for row in read_present_rows(arguments.pending)}
        core = core_cells(arguments.cells, arguments.timed_path)
        samples = read_samples(arguments.cells)
        for folder in arguments.folders:
            for row in read_run(folder, arguments.config_dir, samples):
                bound = read_bounds(row["library"])[row["kind"]]
                verdicts, misses = judge_corner(row, bound, core, present)
                name = f"{row['library']}-{row['policy']} {row['corner']}"
                for miss in misses:
                    print(f"corner-medians: FAIL: {name}: {miss}", flush=True)
                failures += len(misses)
                corner_key = (row["library"], row["policy"], row["corner"])
                measured.add(corner_key + (None,))
                outcome = "FAIL" if misses else "left out" if corner_key + (None,) in present else "written"
                lines.append(f"| {row['library']} | {row['policy']} | {row['corner']} | library | "
                             f"{row['median']:.2f}% | {row['signed']:+.2f}% | {outcome} |")
                for cell, (median, signed) in row["cells"].items():
                    measured.add(corner_key + (cell,))
                    tag = " (core)" if short_name(cell) in core else ""
                    lines.append(f"| {row['library']} | {row['policy']} | {row['corner']} | {short_name(cell)}{tag} | "
                                 f"{median:.2f}% | {signed:+.2f}% | {verdicts[cell]} |")
                    print(f"corner-medians: {name} {short_name(cell)}{tag} median {median:.2f}% "
                          f"(signed {signed:+.2f}%), {verdicts[cell]}", flush=True)
    except (MedianError, RowError) as error:
        print(f"corner-medians: FAIL: {error}", file=sys.stderr)
        return 1

    # Name the run behind every present row that these runs did not measure
    for key, row in sorted(present.items(), key=lambda item: item[1]["line"]):
        if key in measured:
            continue
        label = f"{row['library']}-{row['policy']}:liberty:{row['cell'] + '/' if row['cell'] else ''}{row['corner']}/present"
        last = FULL_RUN.search(row["reason"])
        if arguments.every_row:
            print(f"corner-medians: FAIL: {label} (pending line {row['line']}) is not measured by this run")
            failures += 1
        elif last is None:
            print(f"corner-medians: FAIL: {label} (pending line {row['line']}) is not measured here and names no "
                  "make corner-medians-full run")
            failures += 1
        else:
            print(f"corner-medians: {label} is not measured here; {last.group(1)} last measured it")
            lines.append(f"| {row['library']} | {row['policy']} | {row['corner']} | "
                         f"{short_name(row['cell']) if row['cell'] else 'library'} | not measured here | | "
                         f"left out, last measured by {last.group(1)} |")

    # Write the table
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = " ".join(shlex.quote(part) for part in sys.argv)
    table = [f"Made by {arguments.run} on {stamp}, with `{command}`.", "",
             "| Library | Policy | Corner | Cell | Kit median error | Signed median, own against kit | Outcome |",
             "|---|---|---|---|---|---|---|"] + lines
    Path(arguments.markdown).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.markdown).write_text("\n".join(table) + "\n")
    corners = sum(1 for key in measured if key[3] is None)
    print(f"corner-medians: {corners} corners and {len(measured) - corners} cells measured, {failures} failed",
          flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
