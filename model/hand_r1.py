#!/usr/bin/env python3
"""Hand sizing of R1 from the core's loop equation, with the divider ratio and the threshold term."""

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Core:
    vt: float = 0.5007          # nfet 10/4 unit, tt 25 C, square-law fit at 1.25 and 4.75 uA
    beta: float = 3.909e-4      # A/V^2, same fit
    body: float = 0.0431        # vt rise of mb at vsb = 0.185 V
    k: int = 4
    a_a: float = 21 / 32
    a_b: float = 30 / 32
    string_unit: float = 38.5e3
    string_bottom: int = 15
    string_top: int = 58
    steps: int = 31
    divider: float = 8e6        # each divider, x to tap
    feed: float = 8.0e6         # vdd to sb
    vdd: float = 1.8


def string_split(core, code):
    """String resistance above and below the selected tap."""
    above = (core.steps + core.string_top - code) * core.string_unit
    below = (core.string_bottom + code) * core.string_unit
    return above, below


def tap_ratio(core, code):
    """Tap voltage over x, with both dividers loading the tap."""
    above, below = string_split(core, code)
    dividers = 2 / core.divider
    return (1 / above + dividers) / (1 / above + 1 / below + dividers)


def operating_point(core, i_b, code=16):
    """x, sb and the bleed for a given mb current, solving the x-node balance."""
    t = tap_ratio(core, code)
    g_a = core.a_a + (1 - core.a_a) * t
    g_b = core.a_b + (1 - core.a_b) * t
    above, _ = string_split(core, code)
    conductance = (1 - t) * (1 / above + 2 / core.divider)

    x = (core.vt + math.sqrt(2 * i_b / core.beta)) / g_a
    for _ in range(50):
        bleed = x * conductance
        i_a = i_b - bleed
        x = (core.vt + math.sqrt(2 * i_a / core.beta)) / g_a

    vov_b = math.sqrt(2 * i_b / (core.k * core.beta))
    sb = g_b * x - core.vt - core.body - vov_b
    return x, sb, x * conductance


def hand_r1(core, i_b=5e-6, code=16):
    x, sb, bleed = operating_point(core, i_b, code)
    return sb / (i_b + (core.vdd - sb) / core.feed)


def current_for(core, r1, code=16, low=0.5e-6, high=20e-6):
    """MB current that the hand equation gives for a drawn R1, by bisection."""
    for _ in range(100):
        middle = (low + high) / 2
        if hand_r1(core, middle, code) > r1:
            low = middle
        else:
            high = middle
    return (low + high) / 2


if __name__ == "__main__":
    core = Core()
    x, sb, bleed = operating_point(core, 5e-6)
    print(f"tap ratio at code 16: {tap_ratio(core, 16):.4f}")
    print(f"x = {x:.4f} V, sb = {sb:.4f} V, bleed = {bleed * 1e6:.3f} uA")
    print(f"hand R1 for 5 uA: {hand_r1(core) / 1e3:.2f} kohm")
