"""Characteriser comparison"""

import argparse
import json
import sys
from pathlib import Path

# Delays and slews agree within this share or this time, whichever is larger
SHARE = 0.01
FLOOR_S = 2e-12

# Delay and slew tables, and energy tables
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY = ("rise_power", "fall_power")


class ComparisonError(ValueError):
    """Results that can't be compared."""


def ratio(before, after):
    """The difference of two times over their limit: 1 is at the limit."""
    return abs(after - before) / max(SHARE * abs(before), FLOOR_S)


def worst(rows, key):
    """The row with the largest key. Ties keep the first."""
    if not rows:
        raise ComparisonError("no rows to pick the worst of")
    best = rows[0]
    for row in rows[1:]:
        if key(row) > key(best):
            best = row
    return best


def result(folder, corner, cell):
    """One stored characteriser result."""
    path = Path(folder) / corner / cell / "result.json"
    if not path.is_file():
        raise ComparisonError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ComparisonError(f"{path}: not JSON ({error})") from None
    for key in ("arcs", "slews_ns", "loads_pf", "pins", "leakage"):
        if key not in data:
            raise ComparisonError(f"{path}: no {key}")
    return data


def jobs(folder):
    """(corner, cell) of every stored result in a folder, in name order."""
    found = sorted((path.parent.parent.name, path.parent.name) for path in Path(folder).glob("*/*/result.json"))
    if not found:
        raise ComparisonError(f"{folder}: no results")
    return found


def compare(before, after, corner, cell):
    """Rows of every table point of one cell at one corner: delay and slew ratios, energy differences."""
    where = f"{cell} at {corner}"
    if (before["slews_ns"], before["loads_pf"]) != (after["slews_ns"], after["loads_pf"]):
        raise ComparisonError(f"{where}: the grids differ")
    arcs = {(arc["related_pin"], arc["pin"]): arc for arc in after["arcs"]}
    if set(arcs) != {(arc["related_pin"], arc["pin"]) for arc in before["arcs"]}:
        raise ComparisonError(f"{where}: the arcs differ")
    rows = []
    for old in before["arcs"]:
        new = arcs[(old["related_pin"], old["pin"])]
        for kind in TIMING + ENERGY:
            for row, values in enumerate(old[kind]):
                for column, value in enumerate(values):
                    figure = {"corner": corner, "cell": cell, "arc": f"{old['related_pin']}->{old['pin']}", "kind": kind,
                              "row": row, "column": column, "before": value, "after": new[kind][row][column]}
                    if kind in TIMING:
                        figure["ratio"] = ratio(value, figure["after"])
                    rows.append(figure)
    return rows


def pin_rows(before, after, corner, cell):
    """Capacitance of each pin and leakage of each state, before and after."""
    rows = []
    for pin, figures in before["pins"].items():
        if pin not in after["pins"]:
            raise ComparisonError(f"{cell} at {corner}: no capacitance of {pin} after")
        rows.append({"corner": corner, "cell": cell, "what": f"capacitance {pin}",
                     "before": figures["capacitance_f"], "after": after["pins"][pin]["capacitance_f"]})
    if len(before["leakage"]) != len(after["leakage"]):
        raise ComparisonError(f"{cell} at {corner}: leakage states differ")
    for old, new in zip(before["leakage"], after["leakage"]):
        rows.append({"corner": corner, "cell": cell, "what": f"leakage {old['when'] or 'none'}",
                     "before": old["power_w"], "after": new["power_w"]})
    return rows


def shown(before):
    """Table points printed for every arc: the grid's four corners and its middle."""
    last_row, last_column = len(before["slews_ns"]) - 1, len(before["loads_pf"]) - 1
    middle = (last_row // 2, last_column // 2)
    return [(0, 0), (0, last_column), middle, (last_row, 0), (last_row, last_column)]


def relative(row):
    """Difference over the before value, 0 where both are 0."""
    if row["before"] == 0:
        return 0.0 if row["after"] == 0 else float("inf")
    return (row["after"] - row["before"]) / abs(row["before"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uplatile.characterise.compare",
                                     description="Compare two sets of characteriser results, table point by table point.")
    parser.add_argument("before", help="folder of <corner>/<cell>/result.json, as build/char")
    parser.add_argument("after", help="folder of the same results by another method")
    args = parser.parse_args(argv)
    print(f"comparing {args.after} with {args.before}: delay and slew within {SHARE:.0%} or {FLOOR_S * 1e12:g} ps")

    # Every table point of every arc, and the pins
    rows, pins = [], []
    for corner, cell in jobs(args.before):
        before, after = result(args.before, corner, cell), result(args.after, corner, cell)
        pins += pin_rows(before, after, corner, cell)
        if not before["arcs"]:
            continue
        found = compare(before, after, corner, cell)
        rows += found

        # Shown points and every point past the limit
        points = shown(before)
        print(f"\n{cell} at {corner}")
        print(f"  {'arc':10} {'table':16} {'slew ns':>9} {'load pF':>9} {'before ps':>10} {'after ps':>10} {'diff ps':>8} {'of limit':>8}")
        for row in found:
            if "ratio" in row and ((row["row"], row["column"]) in points or row["ratio"] > 1):
                mark = "  past" if row["ratio"] > 1 else ""
                print(f"  {row['arc']:10} {row['kind']:16} {before['slews_ns'][row['row']]:9.4g} {before['loads_pf'][row['column']]:9.4g} "
                      f"{row['before'] * 1e12:10.2f} {row['after'] * 1e12:10.2f} {(row['after'] - row['before']) * 1e12:8.2f} "
                      f"{row['ratio']:8.2f}{mark}")

    # Worst of each corner and arc
    timing = [row for row in rows if "ratio" in row]
    energy = [row for row in rows if "ratio" not in row]
    if not timing:
        raise ComparisonError(f"{args.before}: no arcs to compare")
    print("\nWorst delay and slew, and worst energy difference, of each arc and corner")
    for corner, cell, arc in sorted({(row["corner"], row["cell"], row["arc"]) for row in timing}):
        mine = [row for row in timing if (row["corner"], row["cell"], row["arc"]) == (corner, cell, arc)]
        high = worst(mine, lambda row: row["ratio"])
        power = worst([row for row in energy if (row["corner"], row["cell"], row["arc"]) == (corner, cell, arc)],
                      lambda row: abs(row["after"] - row["before"]))
        print(f"  {corner} {cell} {arc}: {high['kind']} at ({high['row']}, {high['column']}) "
              f"{high['before'] * 1e12:.2f} ps to {high['after'] * 1e12:.2f} ps, {high['ratio']:.2f} of its limit; "
              f"{power['kind']} at ({power['row']}, {power['column']}) {power['before'] * 1e15:.3f} fJ to {power['after'] * 1e15:.3f} fJ")

    # Pins
    print("\nCapacitance and leakage")
    for row in pins:
        scale, unit = (1e15, "fF") if row["what"].startswith("capacitance") else (1e12, "pW")
        print(f"  {row['corner']} {row['cell']} {row['what']}: {row['before'] * scale:.5g} {unit} to {row['after'] * scale:.5g} {unit} "
              f"({relative(row):+.3%})")
    past = [row for row in timing if row["ratio"] > 1]
    high = worst(timing, lambda row: row["ratio"])
    print(f"\n{len(timing)} delay and slew values, {len(past)} past the limit; worst {high['corner']} {high['cell']} {high['arc']} "
          f"{high['kind']} at ({high['row']}, {high['column']}), {high['ratio']:.2f} of its limit")
    return 1 if past else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ComparisonError as error:
        sys.exit(f"comparison stopped: {error}")
