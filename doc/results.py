#!/usr/bin/env python3
"""Prints the README's results table from the sign-off run's spec/values.csv and the configuration's rows.

With --crossings it prints doc/crossings.rst's table instead: one line a crossing, one column a row.
"""

import csv
import sys
import tomllib

CORNERS = ("tt", "slow_cold", "fast_hot")
CONFIGURATIONS = ("signoff/krestel_bias.limits.toml", "signoff/krestel_bias.toml")


def rows_of(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


# benches whose figures come from no netlist of the reference
BENCH_SOURCES = {"logic": "RTL, Icarus", "flow": "routed, OpenROAD", "model": "model",
                 "verilog_model": "Verilog model, Icarus", "symbol": "xschem netlist"}
FIGURE_SOURCES = {"trim.model_err_pct": "model against extracted",
                  "trim.model_slope_err_pct": "model against extracted"}


def source_name(netlist, figure=""):
    """signoff calls a models run "configured"; it is extracted when every listed cell has a layout."""
    bench = figure.split(".")[0]
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if netlist != "configured":
        return netlist
    with open(CONFIGURATIONS[1], "rb") as handle:
        library = tomllib.load(handle)["library"]
    return "extracted" if library.get("layout") else "configured"


def limit_of(row):
    if "max" in row:
        return f"≤ {row['max']:g}"
    return f"≥ {row['min']:g}"


def worse(row, a, b):
    """The value nearer the row's limit, so that a row over samples shows its worst sample."""
    if a is None:
        return b
    return max(a, b, key=float) if "max" in row else min(a, b, key=float)


def read_values(values_path, rows):
    """{row: {corner: (worst value, netlist)}} from a values.csv."""
    records = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            # "tt sample 3" and "tt, sigma of 30 samples" both belong to the tt column
            where = record["where"].split(",")[0].split(" sample")[0]
            records.setdefault(record["row"], []).append((where, record["value"], record["netlist"]))

    values = {}
    for name, found in records.items():
        for where, value, netlist in found:
            old = values.setdefault(name, {}).get(where, (None, netlist))[0]
            values[name][where] = (worse(rows.get(name, {}), old, value) if value else old, netlist)
    return values


def main(values_path):
    rows = {row["name"]: row for row in rows_of(CONFIGURATIONS)}
    values = read_values(values_path, rows)

    print("| row | limit | unit | " + " | ".join(CORNERS) + " | source |")
    print("|---|---|---|" + "---|" * (len(CORNERS) + 1))
    for row in rows_of(CONFIGURATIONS):
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        found = values.get(row["name"], {})
        cells = [f"{float(found[c][0]):.4g}" if c in found and found[c][0] else "" for c in CORNERS]
        source = source_name(next((netlist for _, netlist in found.values() if netlist), ""), row["figure"])
        if not found:
            cells = ["pending"] + [""] * (len(CORNERS) - 1)
            source = "not built"
        print(f"| {name} | {limit_of(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {source} |")


def crossings(values_path, configuration="signoff/krestel_crossings.toml"):
    with open(configuration, "rb") as handle:
        listed = tomllib.load(handle).get("spec", [])
    rows = {row["name"]: row for row in listed}
    values = read_values(values_path, rows)
    corners = sorted({corner for found in values.values() for corner in found})

    print(".. list-table::\n   :header-rows: 2\n")
    print("   * - Crossing")
    for row in listed:
        print(f"     - {row['name'].removeprefix('crossing_')}")
    print("   * - Limit")
    for row in listed:
        print(f"     - {limit_of(row)} {row.get('unit', '')}".rstrip())
    for corner in corners:
        print(f"   * - {corner}")
        for row in listed:
            value = values.get(row["name"], {}).get(corner, (None, ""))[0]
            print(f"     - {float(value):.4g}" if value else "     - not run")


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--crossings":
        crossings(sys.argv[2] if len(sys.argv) > 2 else "build/signoff/krestel_crossings/spec/values.csv")
    else:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/krestel_bias/spec/values.csv")
