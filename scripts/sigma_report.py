#!/usr/bin/env python3
"""Sigma of each arc of one twin pair in every policy"""
import argparse
import csv
import math
import shlex
import sys
from datetime import datetime, timezone
from pathlib import Path

POLICIES = ("coupled", "plain", "grounded", "reduced")
LIBRARIES = ("hd", "hdll")
COLUMNS = ["cell", "related_pin", "timing_sense", "when", "table", "slew_ns", "load_pf", "samples", "nominal_ns",
           "mean_ns", "deviation_ns", "skewness", "early_ns", "late_ns"]
TABLES = ("cell_rise", "cell_fall")


class ReportError(Exception):
    pass


def read_moments(path):
    """Rows of one moments file that fsig mc wrote, keyed by arc, table and point"""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; make full writes it")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != COLUMNS:
            raise ReportError(f"{path}: the header is not {','.join(COLUMNS)}")
        rows = {}
        for number, row in enumerate(reader, start=2):
            try:
                values = {name: float(row[name]) for name in ("slew_ns", "load_pf", "early_ns", "late_ns")}
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: a number cannot be read") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise ReportError(f"{path}:{number}: a number is not finite")
            key = (row["related_pin"], row["timing_sense"], row["when"], row["table"], values["slew_ns"],
                   values["load_pf"])
            if key in rows:
                raise ReportError(f"{path}:{number}: the entry is given twice")
            rows[key] = values
    if not rows:
        raise ReportError(f"{path} holds no entry")
    return rows


def chosen_points(rows):
    """The smallest corner, the centre entry (2, 2) and the largest corner of the sigma grid"""
    slews = sorted({key[4] for key in rows})
    loads = sorted({key[5] for key in rows})
    if len(slews) < 3 or len(loads) < 3:
        raise ReportError("the sigma grid has fewer than three points on an axis")
    centre = (slews[2], loads[2]) if len(slews) > 3 and len(loads) > 3 else (slews[1], loads[1])
    return [(slews[0], loads[0]), centre, (slews[-1], loads[-1])]


def arc_name(key):
    pin, sense, when = key[0], key[1], key[2]
    return f"{pin} {sense.replace('_unate', '')}" + (f" when {when}" if when else "")


def markdown(function, cells, moments, run, command, date):
    lines = [f"# Sigma of the {function} twins at tt_025C_1v80", "",
             f"Early and late sigma in ps (early / late) of every delay table of each arc, at the smallest and largest "
             f"corners and the centre entry (2, 2) of the 4 by 4 sigma grid, in each policy. Each figure is "
             f"drawn from 100 Monte Carlo samples on the tt_mm section by `fsig mc`, about the nominal table value.",
             "", f"Run: {run}. Command: `{command}`. Date: {date}.", ""]
    for library in LIBRARIES:
        reference = moments[(library, POLICIES[0])]
        arcs = sorted({key[:4] for key in reference if key[3] in TABLES})
        points = chosen_points(reference)
        lines += [f"## {cells[library]}", "", "| Arc | Table | Slew (ns) | Load (fF) | " +
                  " | ".join(POLICIES) + " |", "|---|---|---|---|" + "---|" * len(POLICIES)]
        for arc in arcs:
            for slew, load in points:
                cells_text = []
                for policy in POLICIES:
                    entry = moments[(library, policy)].get(arc + (slew, load))
                    if entry is None:
                        raise ReportError(f"{library} {policy}: {arc_name(arc)} {arc[3]} has no entry at {slew} ns "
                                          f"and {load} pF")
                    cells_text.append(f"{entry['early_ns'] * 1e3:.2f} / {entry['late_ns'] * 1e3:.2f}")
                lines.append(f"| {arc_name(arc)} | {arc[3]} | {slew:g} | {load * 1e3:.3g} | " +
                             " | ".join(cells_text) + " |")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--function", default="xnor2_1", help="the twin pair, as in the cell name")
    parser.add_argument("--moments", default="build/lvf/{library}/{policy}/sky130_fd_sc_{library}__{cell}.tt_025C_1v80.csv",
                        help="moments file of each library and policy")
    parser.add_argument("--markdown", required=True, help="report to write")
    parser.add_argument("--run", required=True, help="label of the run that made the figures")
    arguments = parser.parse_args()
    command = " ".join(shlex.quote(word) for word in ["scripts/sigma_report.py", *sys.argv[1:]])

    # Read every policy of both twins, then write the table
    try:
        cells = {library: f"sky130_fd_sc_{library}__{arguments.function}" for library in LIBRARIES}
        moments = {}
        for library in LIBRARIES:
            for policy in POLICIES:
                path = arguments.moments.format(library=library, policy=policy, cell=arguments.function)
                moments[(library, policy)] = read_moments(path)
                print(f"sigma-report: read {path}", flush=True)
        date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
        text = markdown(arguments.function, cells, moments, arguments.run, command, date)
        target = Path(arguments.markdown)
        target.parent.mkdir(parents=True, exist_ok=True)
        temporary = target.with_name(target.name + ".tmp")
        temporary.write_text(text + "\n")
        temporary.replace(target)
    except (ReportError, OSError) as error:
        print(f"sigma-report: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"sigma-report: wrote {arguments.markdown}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
