#!/usr/bin/env python3
"""Writes bench/codes.sp and the crossings' corner file from the one code table, bench/codes.csv."""

import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "bench", "codes.csv")
DECK_DEFAULTS = os.path.join(ROOT, "bench", "codes.sp")
CROSSING_CORNERS = os.path.join(ROOT, "signoff", "krestel_crossings.corners.toml")

# the locked corners differ in supply alone, so a deck without corner params tells them by it
LOCKED = ("slow_cold", "fast_hot", "tt")

# crossings: name, process, vdd, temp, passives
CROSSINGS = [
    ("sf_cold_1v62_rlow", "sf", 1.62, -40, "low"),
    ("sf_cold_1v62_rhigh", "sf", 1.62, -40, "high"),
    ("fs_hot_1v62_rlow", "fs", 1.62, 85, "low"),
    ("fs_hot_1v62_rhigh", "fs", 1.62, 85, "high"),
    ("ss_hot_1v62_rlow", "ss", 1.62, 85, "low"),
    ("ss_hot_1v62_rhigh", "ss", 1.62, 85, "high"),
    ("ff_hot_1v62_rlow", "ff", 1.62, 85, "low"),
    ("ff_hot_1v62_rhigh", "ff", 1.62, 85, "high"),
    ("ff_cold_1v62_rlow", "ff", 1.62, -40, "low"),
    ("ff_cold_1v62_rhigh", "ff", 1.62, -40, "high"),
    ("ss_cold_1v98_rlow", "ss", 1.98, -40, "low"),
    ("ss_cold_1v98_rhigh", "ss", 1.98, -40, "high"),
    ("ss_cold_1v62_rhigh", "ss", 1.62, -40, "high"),
    ("ff_hot_1v98_rlow", "ff", 1.98, 85, "low"),
]


class CodeError(ValueError):
    pass


def read_codes(path=TABLE):
    """The table as {corner: (tc, r1)}; every code an integer from 0 to 31."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise CodeError(f"{path}: {error.strerror}") from error
    codes = {}
    for number, record in enumerate(records, start=2):
        try:
            name, tc, r1 = record["corner"], int(record["tc"]), int(record["r1"])
        except (KeyError, TypeError, ValueError) as error:
            raise CodeError(f"{path}:{number}: unreadable row") from error
        if not (0 <= tc <= 31 and 0 <= r1 <= 31):
            raise CodeError(f"{path}:{number}: code out of 0..31")
        if name in codes:
            raise CodeError(f"{path}:{number}: corner {name} given twice")
        codes[name] = (tc, r1)
    return codes


def codes_of(corner, path=TABLE):
    codes = read_codes(path)
    if corner not in codes:
        raise CodeError(f"{path}: no codes for corner {corner}")
    return codes[corner]


def deck_defaults(codes):
    missing = [name for name in LOCKED if name not in codes]
    if missing:
        raise CodeError(f"no codes for {', '.join(missing)}")
    low, high, typical = (codes[name] for name in LOCKED)
    lines = ["* trimmed codes, written by bench/gen_codes.py from bench/codes.csv, do not edit",
             "* a corner's own params override these defaults, which tell the three locked corners by their supply"]
    for index, name in enumerate(("trimmed_tc", "trimmed_r1")):
        lines.append(f".param {name} = {{vdd < 1.7 ? {low[index]} : (vdd > 1.9 ? {high[index]} : {typical[index]})}}")
    return "\n".join(lines) + "\n"


def crossing_corners(codes):
    missing = [name for name, *_ in CROSSINGS if name not in codes]
    if missing:
        raise CodeError(f"no codes for {', '.join(missing)}")
    lines = ["# crossings of the specification's ranges, written by bench/gen_codes.py from bench/codes.csv, do not edit"]
    for name, process, vdd, temp, passives in CROSSINGS:
        tc, r1 = codes[name]
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', f"params = {{trimmed_tc = {tc}, trimmed_r1 = {r1}}}"]
    return "\n".join(lines) + "\n"


def main():
    codes = read_codes()
    with open(DECK_DEFAULTS, "w") as handle:
        handle.write(deck_defaults(codes))
    with open(CROSSING_CORNERS, "w") as handle:
        handle.write(crossing_corners(codes))


if __name__ == "__main__":
    try:
        main()
    except CodeError as error:
        print(f"error: {error}")
        sys.exit(1)
