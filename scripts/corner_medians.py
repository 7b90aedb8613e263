#!/usr/bin/env python3
"""Kit median of every characterised corner, against the corners that signoff/pending leaves out"""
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
FOLDER = re.compile(r"^(hd|hdll)-(coupled|plain|grounded|reduced)(?:-full)?-corners$")
FIGURE = re.compile(r"^kit_median_error_(.+)_(extracted|plain)_pct$")
PRESENT = re.compile(r"^(hd|hdll)-(coupled|plain|grounded|reduced)\*?:liberty:([A-Za-z0-9_]+)/present\s")


class MedianError(Exception):
    pass


def read_bounds(library):
    """Median bounds of the library's locked limits, by netlist class"""
    with (SOURCE / "signoff" / f"{library}.limits.toml").open("rb") as stream:
        limits = tomllib.load(stream)["limits"]
    return {"extracted": float(limits["reference_extracted_pct"]), "plain": float(limits["reference_plain_pct"])}


def read_left_out(path):
    """LIB/POLICY/CORNER of every present row of the pending list"""
    path = Path(path)
    if not path.is_file():
        raise MedianError(f"{path} does not exist")
    left = set()
    for line in path.read_text().splitlines():
        found = PRESENT.match(line)
        if found:
            left.add("/".join(found.groups()))
    return left


def signed_median(path):
    """Median of (own - kit) / kit in percent over one reference CSV"""
    path = Path(path)
    if not path.is_file():
        raise MedianError(f"{path} does not exist")
    errors = []
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"own_ps", "kit_ps"} <= set(reader.fieldnames):
            raise MedianError(f"{path}: no own_ps and kit_ps columns")
        for number, row in enumerate(reader, start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise MedianError(f"{path}:{number}: garbled values {row.get('own_ps')!r}, {row.get('kit_ps')!r}")
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
                raise MedianError(f"{path}:{number}: unusable values {own}, {kit}")
            errors.append(100.0 * (own - kit) / kit)
    if not errors:
        raise MedianError(f"{path} holds no entry")
    return statistics.median(errors)


def read_run(folder):
    """Library, policy and one row per corner of a corners run"""
    folder = Path(folder)
    found = FOLDER.match(folder.name)
    if not found:
        raise MedianError(f"{folder} is not a build/signoff/LIB-POLICY-corners or LIB-POLICY-full-corners folder")
    library, policy = found.groups()
    path = folder / "report.json"
    if not path.is_file():
        raise MedianError(f"{path} does not exist; the corners run did not finish")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (ValueError, KeyError, TypeError):
        raise MedianError(f"{path} is not a signoff report with figures")
    rows = []
    for name, value in figures.items():
        figure = FIGURE.match(name)
        if not figure:
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MedianError(f"{path}: figure {name} is {value!r}")
        corner, kind = figure.groups()
        rows.append({"library": library, "policy": policy, "corner": corner, "kind": kind, "median": float(value),
                     "signed": signed_median(folder / "models" / f"reference.{corner}.csv")})
    if not rows:
        raise MedianError(f"{path} holds no kit median figure")
    return rows


def judge(row, bounds, left_out):
    """Verdict of one corner: a corner that meets its bound is written, and one that misses is left out"""
    key = f"{row['library']}/{row['policy']}/{row['corner']}"
    bound = bounds[row["kind"]]
    meets = row["median"] <= bound
    listed = key in left_out
    if meets and listed:
        return False, f"meets its {bound:g}% bound but stands in pending; write it and remove its present row"
    if not meets and not listed:
        return False, f"misses its {bound:g}% bound but is written; leave it out and list its present row"
    return True, "written" if meets else "left out"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff/LIB-POLICY-corners or LIB-POLICY-full-corners folders")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--markdown", required=True)
    parser.add_argument("--run", required=True, help="command, commit and date of the run")
    arguments = parser.parse_args()

    # Judge every corner of every run
    try:
        left_out = read_left_out(arguments.pending)
        rows, failures = [], 0
        for folder in arguments.folders:
            for row in read_run(folder):
                passed, verdict = judge(row, read_bounds(row["library"]), left_out)
                failures += not passed
                row["verdict"] = verdict if passed else "FAIL: " + verdict
                rows.append(row)
                print(f"corner-medians: {row['library']}-{row['policy']} {row['corner']} median "
                      f"{row['median']:.2f}% (signed {row['signed']:+.2f}%), {row['verdict']}", flush=True)
    except MedianError as error:
        print(f"corner-medians: FAIL: {error}", file=sys.stderr)
        return 1

    # Write the table
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = " ".join(shlex.quote(part) for part in sys.argv)
    lines = [f"Made by {arguments.run} on {stamp}, with `{command}`.", "",
             "| Library | Policy | Corner | Kit median error | Signed median, own against kit | Outcome |",
             "|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda r: (r["library"], r["policy"], r["corner"])):
        lines.append(f"| {row['library']} | {row['policy']} | {row['corner']} | {row['median']:.2f}% | "
                     f"{row['signed']:+.2f}% | {row['verdict']} |")
    Path(arguments.markdown).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.markdown).write_text("\n".join(lines) + "\n")
    print(f"corner-medians: {len(rows)} corners, {failures} failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
