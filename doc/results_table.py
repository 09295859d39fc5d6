"""Results table of the README from a sign-off run's spec/values.csv and the limits it judged."""

import csv
import math
import sys
import tomllib
from collections import defaultdict

CORNERS = ("typical", "slow_cold", "fast_hot")


def limits(paths):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def bound(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def margin(spec, value):
    found = []
    if "min" in spec:
        found.append(value - spec["min"])
    if "max" in spec:
        found.append(spec["max"] - value)
    return min(found)


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


class ValuesError(ValueError):
    """A values.csv that cannot be read into rows and corners."""


def read_values(values_csv):
    """Every value of each row at each corner, samples and parameters of a corner together."""
    found = defaultdict(lambda: defaultdict(list))
    try:
        with open(values_csv, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
                raise ValuesError(f"{values_csv}: no row, where and value columns")
            for line, record in enumerate(reader, 2):
                try:
                    corner = record["where"].split()[0].split("_sample")[0]
                    value = float(record["value"])
                except (AttributeError, IndexError, TypeError, ValueError) as error:
                    raise ValuesError(f"{values_csv}, line {line}: cannot read {record}") from error
                if not record["row"] or not math.isfinite(value):
                    raise ValuesError(f"{values_csv}, line {line}: no row or no finite value")
                found[record["row"]][corner].append(value)
    except OSError as error:
        raise ValuesError(f"cannot read {values_csv}: {error}") from error
    if not found:
        raise ValuesError(f"{values_csv}: no values")
    return found


def main(values_csv, *limit_files):
    specs = limits(limit_files)
    found = read_values(values_csv)

    print("| row (figure) | limit | typical | slow_cold | fast_hot | margin at the worst corner |")
    print("|---|---|---|---|---|---|")
    for name, corners in found.items():
        spec = specs[name]
        worst = min(((margin(spec, value), corner) for corner, values in corners.items() for value in values))
        label = f"{name} (stretch)" if spec.get("stretch") else name
        cells = [span(corners.get(corner, [])) for corner in CORNERS]
        print(f"| {label} ({spec['figure']}) | {bound(spec)} | {' | '.join(cells)} | "
              f"{worst[0]:.3g} {spec.get('unit', '')} at {worst[1]} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
