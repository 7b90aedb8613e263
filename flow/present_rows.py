#!/usr/bin/env python3
"""Present rows of the pending list and the core of each library"""
import re
import tomllib
from pathlib import Path

POLICIES = ("coupled", "plain", "grounded", "reduced")
LIBRARIES = ("hd", "hdll")

# A corner left out whole is LIB-POLICY:liberty:CORNER/present, and a cell left out alone is
# LIB-POLICY:liberty:CELL/CORNER/present (signoff's own forms); each carries its reason
ROW = re.compile(r"^(?P<library>hd|hdll)-(?P<policy>" + "|".join(POLICIES) + r")\*?:liberty:"
                 r"(?:(?P<cell>sky130_fd_sc_(?:hd|hdll)__[A-Za-z0-9_]+)/)?(?P<corner>[A-Za-z0-9_]+)/present"
                 r"(?P<reason>(?:\s.*)?)$")
LOOSE = re.compile(r"^\S*:liberty:\S*/present")


class RowError(Exception):
    pass


def read_present_rows(path):
    """Every present row of the pending list, refusing one that is malformed or has no reason"""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"{path} does not exist")
    rows, seen = [], {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not LOOSE.match(line):
            continue
        found = ROW.match(line)
        if not found:
            raise RowError(f"{path}:{number}: {line.split()[0]} is neither LIB-POLICY:liberty:CORNER/present "
                           "nor LIB-POLICY:liberty:CELL/CORNER/present")
        row = found.groupdict()
        row["reason"] = row["reason"].strip()
        row["line"] = number
        if not row["reason"]:
            raise RowError(f"{path}:{number}: {line.split()[0]} gives no reason")
        if row["cell"] and not row["cell"].startswith(f"sky130_fd_sc_{row['library']}__"):
            raise RowError(f"{path}:{number}: {row['cell']} is not a {row['library']} cell")
        key = (row["library"], row["policy"], row["cell"], row["corner"])
        if key in seen:
            raise RowError(f"{path}:{number}: {line.split()[0]} repeats line {seen[key]}")
        seen[key] = number
        rows.append(row)
    return rows


def short_name(cell):
    """Cell name without its library prefix"""
    return cell.split("__", 1)[1]


def core_cells(cells_path, path_path):
    """Cells, without library prefix, that no written library may lack: the mapping base and the
    cells of the timed paths"""
    with Path(cells_path).open("rb") as stream:
        table = tomllib.load(stream)
    twins = {twin["function"]: twin for twin in table["twin"]}
    base = table.get("mapping", {}).get("base")
    if not base:
        raise RowError(f"{cells_path} has no [mapping] base")
    core = set()
    for function in base:
        if function not in twins:
            raise RowError(f"{cells_path}: mapping base {function} is not in the twin table")
        core.add(short_name(twins[function]["hd"]))
    with Path(path_path).open("rb") as stream:
        stages = tomllib.load(stream).get("stage", [])
    if not stages:
        raise RowError(f"{path_path} has no stage")
    core.update(str(stage["cell"]) for stage in stages)
    return core
