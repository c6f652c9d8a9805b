#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "westrim.limits.toml"
CORNERS = ("tt", "ss", "ff")


class TableError(ValueError):
    """Raised when a sign-off table cannot be read or compared."""


# INPUTS

def read_limits(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    limits = {}
    for row in data.get("spec", []):
        limits[row["name"]] = {"min": row.get("min"), "max": row.get("max"),
                               "unit": row.get("unit", ""), "stretch": row.get("stretch", False),
                               "corners": tuple(row.get("corners", CORNERS))}
    if not limits:
        raise TableError(f"{path}: no rows")
    return limits


def read_values(paths):
    """{(row, corner): [values]} from signoff's values.csv files; a garbled line raises."""
    values = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: missing")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values table")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: value {line['value']!r} of {line['row']} "
                                     "is not a number") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: value of {line['row']} is not finite")
                # A swept run names its setting after the corner ("tt cwire=3e-16").
                where = (line["where"] or "").split()
                if not where:
                    raise TableError(f"{path}: {line['row']} has no corner")
                values.setdefault((line["row"], where[0]), []).append(value)
    return values


# MARGINS

def margin(value, limit):
    """Distance to the nearer bar, positive when met; None for a row with no bar."""
    distances = []
    if limit["min"] is not None:
        distances.append(value - limit["min"])
    if limit["max"] is not None:
        distances.append(limit["max"] - value)
    return min(distances) if distances else None


def worst(values, limit):
    """The value of least margin; the first value for a row with no bar."""
    if not values:
        raise TableError("no values")
    if margin(values[0], limit) is None:
        return values[0]
    return min(values, key=lambda value: margin(value, limit))


def compare(single, double, limits):
    """One line a row and corner present in either table: worst value and margin at 1x and 2x.
    A row is read only at the corners it names, since a run at one corner prints every row."""
    lines = []
    for name, limit in limits.items():
        for corner in (corner for corner in CORNERS if corner in limit.get("corners", CORNERS)):
            first = single.get((name, corner))
            second = double.get((name, corner))
            if first is None and second is None:
                continue
            line = {"row": name, "corner": corner, "limit": limit}
            for label, values in (("x1", first), ("x2", second)):
                line[label] = None if values is None else worst(values, limit)
                line[f"margin_{label}"] = (None if line[label] is None
                                           else margin(line[label], limit))
            lines.append(line)
    return lines


# TABLE

def _bar(limit):
    parts = []
    if limit["min"] is not None:
        parts.append(f"at least {limit['min']:g}")
    if limit["max"] is not None:
        parts.append(f"at most {limit['max']:g}")
    return ", ".join(parts) or "none"


def _number(value):
    return "not run" if value is None else f"{value:.4g}"


def markdown(lines):
    out = ["| Row | Corner | Limit | 1x | 2x | Margin 1x | Margin 2x |",
           "|---|---|---|---|---|---|---|"]
    for line in lines:
        unit = line["limit"]["unit"]
        label = line["row"] + (" (stretch)" if line["limit"]["stretch"] else "")
        barred = line["limit"]["min"] is not None or line["limit"]["max"] is not None
        margins = ([_number(line["margin_x1"]), _number(line["margin_x2"])] if barred
                   else ["no limit", "no limit"])
        out.append(f"| {label} | {line['corner']} | {_bar(line['limit'])} {unit} | "
                   f"{_number(line['x1'])} | {_number(line['x2'])} | {margins[0]} | {margins[1]} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="rows at 1x and 2x wire load, side by side")
    parser.add_argument("--single", nargs="+", required=True, help="values.csv files at 1x")
    parser.add_argument("--double", nargs="+", required=True, help="values.csv files at 2x")
    parser.add_argument("--leave-out", nargs="*", default=[], help="rows given elsewhere")
    parser.add_argument("--limits", nargs="+", default=[LIMITS],
                        help="files whose [[spec]] rows are read, the specification's by default")
    arguments = parser.parse_args(argv)
    limits = {}
    for path in arguments.limits:
        for name, limit in read_limits(path).items():
            if name in limits:
                raise TableError(f"row {name} in two limits files")
            limits[name] = limit
    for name in arguments.leave_out:
        if name not in limits:
            raise TableError(f"no row {name}")
        del limits[name]
    lines = compare(read_values(arguments.single), read_values(arguments.double), limits)
    if not lines:
        raise TableError("no row in either table")
    sys.stdout.write(markdown(lines))


if __name__ == "__main__":
    try:
        main()
    except TableError as err:
        print(f"wire table: {err}", file=sys.stderr)
        sys.exit(1)
