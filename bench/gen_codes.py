#!/usr/bin/env python3
"""Writes the one code table, bench/codes.csv, from the model's trim at every corner, and from it
bench/codes.sp and the crossings' corner file.

    gen_codes.py          codes.sp and the corner file from codes.csv
    gen_codes.py model    codes.csv first, from the model bench run at each corner through signoff
"""

import csv
import os
import re
import subprocess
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
            records = list(csv.DictReader(line for line in handle if not line.startswith("#")))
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
    lines = ["* trimmed codes, written by bench/gen_codes.py from bench/codes.csv (the model's codes), do not edit",
             "* a corner's own params override these defaults, which tell the three locked corners by their supply"]
    for index, name in enumerate(("trimmed_tc", "trimmed_r1")):
        lines.append(f".param {name} = {{vdd < 1.7 ? {low[index]} : (vdd > 1.9 ? {high[index]} : {typical[index]})}}")
    return "\n".join(lines) + "\n"


def crossing_corners(codes):
    missing = [name for name, *_ in CROSSINGS if name not in codes]
    if missing:
        raise CodeError(f"no codes for {', '.join(missing)}")
    lines = ["# crossings of the specification's ranges, written by bench/gen_codes.py from bench/codes.csv",
             "# (the model's codes), do not edit"]
    for name, process, vdd, temp, passives in CROSSINGS:
        tc, r1 = codes[name]
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', f"params = {{trimmed_tc = {tc}, trimmed_r1 = {r1}}}"]
    return "\n".join(lines) + "\n"


def printed_codes(log_text, source):
    """tc_code and r1_code as the model bench printed them."""
    found = {}
    for name in ("tc_code", "r1_code"):
        values = re.findall(rf"^{name} = (\d+)\s*$", log_text, flags=re.M)
        if len(values) != 1:
            raise CodeError(f"{source}: {len(values)} lines of {name}")
        found[name] = int(values[0])
        if not 0 <= found[name] <= 31:
            raise CodeError(f"{source}: {name} out of 0..31")
    return found["tc_code"], found["r1_code"]


def run_model(config, corner):
    name = os.path.splitext(os.path.basename(config))[0]
    result = subprocess.run(["signoff", "sim", config, "model", "--corner", corner], cwd=ROOT,
                            capture_output=True, text=True)
    log = os.path.join(ROOT, "build", "signoff", f"{name}.sim.model", "spec", "model", corner, "command.log")
    if result.returncode != 0 or not os.path.exists(log):
        raise CodeError(f"the model bench failed at {corner}:\n{result.stdout}{result.stderr}")
    with open(log) as handle:
        return printed_codes(handle.read(), log)


def write_table(codes, path=TABLE):
    with open(path, "w", newline="") as handle:
        handle.write("# written by bench/gen_codes.py model from the model's trim at each corner, do not edit\n")
        handle.write("corner,tc,r1\n")
        for name, (tc, r1) in codes.items():
            handle.write(f"{name},{tc},{r1}\n")


def model_table():
    codes = {}
    for corner in ("tt", "slow_cold", "fast_hot"):
        codes[corner] = run_model("signoff/krestel_bias.toml", corner)
    for corner, *_ in CROSSINGS:
        codes[corner] = run_model("signoff/krestel_crossings.toml", corner)
    for corner, pair in codes.items():
        print(f"{corner}: tc {pair[0]}, r1 {pair[1]}")
    return codes


def main():
    if sys.argv[1:] == ["model"]:
        write_table(model_table())
    elif sys.argv[1:]:
        raise CodeError(f"unknown arguments {sys.argv[1:]}")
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
