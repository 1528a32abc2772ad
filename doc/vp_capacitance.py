#!/usr/bin/env python3
"""Prints vp's extracted capacitance to each other net, from the flat extraction of the top cell."""

import re
import sys
from collections import defaultdict

# area capacitance of both MIMs, about 2 fF/um2 in the kit's models
MIM_F_PER_UM2 = 2e-15
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")


class NetlistError(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}.get(found.group(2).lower())
    if scale is None:
        raise NetlistError(f"{text!r} has an unknown suffix")
    return float(found.group(1)) * scale


def capacitance_of(text, net):
    """Parasitic capacitance from net to every other net, and the MIM area from net to each, in F and um2."""
    wiring, mim = defaultdict(float), defaultdict(float)
    seen = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if net in fields[1:3]:
            seen = True
        if fields[0][0] in "cC" and len(fields) >= 4 and net in fields[1:3]:
            other = fields[2] if fields[1] == net else fields[1]
            wiring[other] += number(fields[3])
        elif len(fields) >= 4 and fields[3] in MIM_MODELS and net in fields[1:3]:
            size = dict(item.split("=") for item in fields[4:] if "=" in item)
            if "w" not in size or "l" not in size:
                raise NetlistError(f"MIM without w and l: {line}")
            other = fields[2] if fields[1] == net else fields[1]
            mim[other] += number(size["w"]) * number(size["l"])
    if not seen:
        raise NetlistError(f"net {net} is not in the netlist")
    return dict(wiring), dict(mim)


def main(path, net="vp", supply="vdd"):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    wiring, mim = capacitance_of(text, net)
    to_supply = wiring.get(supply, 0.0) + mim.get(supply, 0.0) * MIM_F_PER_UM2
    others = sum(value for name, value in wiring.items() if name != supply)
    print(f"{net} to {supply}: {to_supply * 1e12:.3f} pF (MIM {mim.get(supply, 0.0):.0f} um2, wiring "
          f"{wiring.get(supply, 0.0) * 1e15:.1f} fF)")
    for name, value in sorted(wiring.items(), key=lambda item: -item[1]):
        if name != supply:
            print(f"{net} to {name}: {value * 1e15:.2f} fF")
    print(f"{net} to other nets: {others * 1e15:.1f} fF, {others / to_supply * 100:.3f}% of its capacitance to "
          f"{supply} without the gates")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/krestel_bias.spice")
    except NetlistError as error:
        print(f"error: {error}")
        sys.exit(1)
