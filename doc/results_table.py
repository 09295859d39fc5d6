"""Results table of the README from a sign-off run's spec/values.csv and the limits it judged."""

import csv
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


def main(values_csv, *limit_files):
    specs = limits(limit_files)
    found = defaultdict(lambda: defaultdict(list))
    with open(values_csv) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].split("_sample")[0]
            found[record["row"]][corner].append(float(record["value"]))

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
