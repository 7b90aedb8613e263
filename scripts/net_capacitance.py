#!/usr/bin/env python3
"""Per-net capacitance of extracted netlists"""
import argparse
import re
import sys
from pathlib import Path

SCALES = {"t": 1e27, "g": 1e24, "meg": 1e21, "k": 1e18, "": 1e15, "m": 1e12,
          "u": 1e9, "n": 1e6, "p": 1e3, "f": 1.0, "a": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)
NODE_SUFFIX = re.compile(r"\.[tn]\d+$")


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALES[(match.group(2) or "").lower()]


def subckt_cards(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cards = []
    inside = False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends" and inside:
            return cards
        elif inside and keyword and not keyword.startswith("*"):
            cards.append(tokens)
    raise ValueError(f"{path} holds no complete subcircuit")


def net_capacitance(path, substrate):
    total, ground = {}, {}
    within = 0.0
    for tokens in subckt_cards(path):
        # List the nets of devices and resistors too, so nets without capacitors show
        kind = tokens[0][0].upper()
        if kind in "XR":
            nodes = tokens[1:-1] if kind == "R" else [token for token in tokens[1:] if "=" not in token][:-1]
            if len(nodes) < 2 or (kind == "R" and len(tokens) != 4):
                raise ValueError(f"{path}: cannot read the card: {' '.join(tokens)}")
            for node in nodes:
                total.setdefault(NODE_SUFFIX.sub("", node), 0.0)
            continue
        if kind != "C":
            raise ValueError(f"{path}: cannot read the card: {' '.join(tokens)}")
        comment = tokens.index("$") if "$" in tokens else len(tokens)
        if comment != 4:
            raise ValueError(f"{path}: cannot read the capacitor card: {' '.join(tokens)}")
        first, second = (NODE_SUFFIX.sub("", node) for node in tokens[1:3])
        value = femtofarads(tokens[3])
        if first == second:
            within += value
            continue
        for net, other in ((first, second), (second, first)):
            total[net] = total.get(net, 0.0) + value
            if other == substrate:
                ground[net] = ground.get(net, 0.0) + value
    return total, ground, within


def main():
    parser = argparse.ArgumentParser(description="Per-net capacitance against a lumped netlist")
    parser.add_argument("netlists", nargs="+", metavar="LABEL=PATH",
                        help="reference first, then the netlists to compare")
    parser.add_argument("--substrate", default="VNB")
    args = parser.parse_args()
    print("net_capacitance: per-net capacitance in fF, percentages against the first netlist")

    # Read every netlist
    labels, results = [], []
    for argument in args.netlists:
        label, _, path = argument.rpartition("=")
        label = label or Path(path).name
        total, ground, within = net_capacitance(path, args.substrate)
        labels.append(label)
        results.append((total, ground))
        print(f"net_capacitance: read {label} from {path}: {len(total)} nets, "
              f"{sum(total.values()) / 2 + within:.5f} fF in every capacitor, {within:.5f} fF of it within nets")

    # Print total and ground tables
    nets = sorted(set().union(*(total for total, _ in results)))
    for index, title in ((0, "total"), (1, "ground")):
        print(f"\n{title} (ground is to {args.substrate})")
        print(f"{'net':12}" + "".join(f"{label:>22}" for label in labels))
        for net in nets:
            reference = results[0][index].get(net, 0.0)
            row = f"{net:12}{reference:22.5f}"
            for result in results[1:]:
                value = result[index].get(net, 0.0)
                change = f"{100.0 * (value / reference - 1.0):+8.2f}%" if reference > 0.0 else f"{'n/a':>9}"
                row += f"{value:12.5f} {change}"
            print(row)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"net_capacitance: error: {error}", file=sys.stderr)
        sys.exit(1)
