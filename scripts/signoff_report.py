#!/usr/bin/env python3
"""Signoff summary report"""
import argparse
import json
import math
import sys
from pathlib import Path

TITLE = "# Sign-off of every library and policy"
COLUMNS = ("Each row gives one signoff run's verdict, the kit median error of each written corner, the number "
           "of arcs items with table and ngspice values, the arcs item furthest from its fresh ngspice run (in "
           "percent of ngspice and in ps) and the planted faults that the faults check caught, as "
           "scripts/signoff_report.py reads them from the run's report.json.")


def arc_error(item):
    """Signed error of one arcs item in percent of ngspice, nearest end of a range"""
    table = item["table_ps"]
    spice = item["ngspice_ps"]
    values = spice if isinstance(spice, list) else [spice]
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) and v != 0 for v in values):
        raise ValueError(f"arcs item {item.get('name')} has no usable ngspice value")
    if not isinstance(table, (int, float)) or not math.isfinite(table):
        raise ValueError(f"arcs item {item.get('name')} has no usable table value")
    if min(values) <= table <= max(values):
        return 0.0
    nearest = min(values, key=lambda v: abs(table - v))
    return 100.0 * (table - nearest) / nearest


def written_nothing(report):
    """True for a run in which every corner is left out, so that each model check ends open on its run item"""
    if report.get("verdict") != "OPEN":
        return False
    for check in ("logic", "liberty", "arcs", "reference"):
        items = report["checks"].get(check, {}).get("items", [])
        if report["checks"].get(check, {}).get("status") != "open" or [i.get("name") for i in items] != ["run"]:
            return False
    return True


def summarise(folder):
    """Verdict, kit median and worst arcs item of one signoff run folder"""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    report = json.loads(path.read_text())
    verdict = report["verdict"]
    medians = {k: v for k, v in report["figures"].items() if k.startswith("kit_median_error_")}
    items = [i for i in report["checks"]["arcs"]["items"] if "table_ps" in i]
    written = True
    if not medians and not items:
        # Accept a run with no written corner only as signoff itself left it: open, under pending rows
        if not written_nothing(report):
            raise ValueError(f"{path} holds no kit median figure and no arcs item")
        written = False
    elif not medians:
        raise ValueError(f"{path} holds no kit median figure")
    elif not items:
        raise ValueError(f"{path} holds no arcs item with table and ngspice values")

    # Count the planted faults that were caught
    if "faults" not in report["checks"]:
        raise ValueError(f"{path} holds no faults check")
    faults = report["checks"]["faults"]
    caught = sum(1 for item in faults["items"] if item["status"] == "pass")
    planted = f"{caught} of {len(faults['items'])} caught" if faults["items"] else faults["status"]
    fault_counts = (caught, len(faults["items"]))

    # Pick the largest error by magnitude
    if not written:
        return {"name": report["name"], "verdict": verdict, "medians": {}, "worst": None, "worst_pct": 0.0,
                "worst_ps": 0.0, "arcs": 0, "faults": planted, "fault_counts": fault_counts}
    worst = max(items, key=lambda i: abs(arc_error(i)))
    spice = worst["ngspice_ps"] if isinstance(worst["ngspice_ps"], list) else [worst["ngspice_ps"]]
    worst_ps = min((worst["table_ps"] - v for v in spice), key=abs)
    return {"name": report["name"], "verdict": verdict, "medians": medians, "worst": worst["name"],
            "worst_pct": arc_error(worst), "worst_ps": worst_ps, "arcs": len(items),
            "faults": planted, "fault_counts": fault_counts}


def write_markdown(path, table, run):
    """Write the table under its title through a temporary name"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text("\n".join([TITLE, "", COLUMNS, "", *table, "", f"Made by {run}.", ""]))
    temporary.replace(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME folders")
    parser.add_argument("--run", required=True, help="command, commit and date of the run")
    parser.add_argument("--faults", type=int, help="planted faults that the runs must catch between them")
    parser.add_argument("--markdown", type=Path, help="write the table here as well, only when every check passes")
    arguments = parser.parse_args()

    # Remove the table of an earlier run first, so that a failed run leaves none behind to be copied
    if arguments.markdown:
        arguments.markdown.unlink(missing_ok=True)

    # Write one table row per run
    rows = []
    caught = planted = 0
    for folder in arguments.folders:
        try:
            summary = summarise(folder)
        except KeyError as error:
            sys.exit(f"report: {Path(folder) / 'report.json'} has no {error} field")
        except json.JSONDecodeError as error:
            sys.exit(f"report: {Path(folder) / 'report.json'} is not JSON: {error}")
        except (OSError, ValueError) as error:
            sys.exit(f"report: {error}")
        caught += summary["fault_counts"][0]
        planted += summary["fault_counts"][1]
        print(f"report: {summary['name']} read", file=sys.stderr)
        median = "; ".join(f"{k.removeprefix('kit_median_error_')} {v:.2f}%" for k, v in sorted(summary["medians"].items()))
        worst = (f"{summary['worst_pct']:+.2f}% ({summary['worst_ps']:+.2f} ps) at {summary['worst']}"
                 if summary["worst"] else "none")
        rows.append(f"| {summary['name']} | {summary['verdict']} | {median or 'no written corner'} | "
                    f"{summary['arcs']} | {worst} | {summary['faults']} |")
    table = ["| Run | Verdict | Kit median error | Arcs items | Worst arcs item | Planted faults |",
             "|---|---|---|---|---|---|", *rows]
    print("\n".join(table))
    print()
    print(f"Made by {arguments.run}.")

    # Check that each planted fault was planted once and caught
    if arguments.faults is not None and (planted != arguments.faults or caught != planted):
        sys.exit(f"report: {caught} of {planted} planted faults caught, and {arguments.faults} must be planted "
                 "once and caught")
    if arguments.markdown:
        write_markdown(arguments.markdown, table, arguments.run)
        print(f"report: {arguments.markdown} written", file=sys.stderr)


if __name__ == "__main__":
    main()
