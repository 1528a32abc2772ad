#!/usr/bin/env python3
"""Writes the tables of doc/datasheet.rst, each between its begin and end markers, from the last `make signoff` run.

It reads build/signoff/krestel_bias/spec/values.csv (the rows), the command logs of the trim and model benches
at each corner (figures that no row holds) and build/signoff/krestel_layout/report.json (areas). The prose around
the markers is hand-written.
"""

import json
import os
import re
import sys

from results import CONFIGURATIONS, read_values, rows_of

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "krestel_bias", "spec")
LAYOUT_REPORT = os.path.join(ROOT, "build", "signoff", "krestel_layout", "report.json")
CORNERS = ("tt", "slow_cold", "fast_hot")


class DatasheetError(ValueError):
    pass


# row, parameter, conditions, unit, source
ELECTRICAL = [
    ("function_corners", "Output error before trim", "centred codes, corner temperature and supply", "%", "extracted"),
    ("trimmed_accuracy", "Output error after trim", "-40 to 85 C, corner supply, every output", "%", "extracted"),
    ("tc_trimmed", "Temperature coefficient after trim", "box, -40 to 85 C", "ppm/C", "extracted"),
    ("line_sensitivity", "Line sensitivity", "1.62 to 1.98 V", "%/V", "extracted"),
    ("supply_ripple_1mhz", "Supply ripple to output", "1 MHz, vdd and vdd_su together", "%/V", "extracted"),
    ("startup_10us", "Start-up time", "10 us ramp, after vdd crosses 1.62 V", "us", "extracted"),
    ("startup_1ms", "Start-up time", "1 ms ramp, after vdd crosses 1.62 V", "us", "extracted"),
    ("startup_branch_current", "Start-up branch current", "pins vdd_su and vss_su, settled", "uA", "extracted"),
    ("output_mismatch", "Output mismatch (sigma)", "iout0 against iout1, 30 samples, before trim", "%",
     "extracted"),
    ("quiescent_tt", "Quiescent current", "supply less outputs", "uA", "extracted"),
    ("core_loop_gain", "Core loop gain, peak", "10 Hz to 1 GHz", "", "extracted"),
    ("output_noise_stretch", "Output noise density", "100 kHz, worst output", "pA/rtHz", "extracted"),
    ("compliance_low", "Output compliance, low end", "iout0 within 1% of its value at 0.7 V", "V", "extracted"),
    ("compliance_headroom", "Output compliance, headroom below vdd", "the same", "V", "extracted"),
    ("model_agreement", "Model against transistors", "trimmed outputs, -40 to 85 C", "%", "model, extracted"),
    ("trimmed_yield", "Trimmed yield over mismatch", "10,000 samples, ±6% and 250 ppm/C", "%", "model"),
]


# the same for the power modes
MODES = [
    ("standby_supply", "Standby supply current", "ena low, vdd and vdd_su together", "nA", "extracted"),
    ("standby_output", "Output current in standby", "ena low, largest output", "nA", "extracted"),
    ("wake_time", "Wake time", "ena rising, to 1% of the running current", "us", "extracted"),
    ("wake_overshoot", "Wake overshoot", "largest output over its final current", "%", "extracted"),
    ("wake_branch", "Start-up branch current after a wake", "pins vdd_su and vss_su", "uA", "extracted"),
    ("ena_pulse_recovery", "Recovery from an ena pulse", "20 ns to 20 us low, to 1%", "us", "extracted"),
    ("pulse_overshoot", "Overshoot after an ena pulse", "the same pulses", "%", "extracted"),
    ("dip_restart", "Restart after a supply dip", "to 0.8 V and to 0 V for 20 us, from 1.62 V to 1%", "us",
     "extracted"),
    ("dip_overshoot", "Overshoot after a supply dip", "the same dips", "%", "extracted"),
    ("startup_overshoot", "Start-up overshoot", "10 us and 1 ms ramps, centred codes", "%", "extracted"),
    ("enable_off", "Switched-off output", "en_i low", "nA", "extracted"),
    ("enable_on_time", "Output switch-on time", "en_i rising, to 1%", "us", "extracted"),
    ("enable_neighbour_peak", "Other outputs while switching, peak", "en_i falling and rising", "%", "extracted"),
    ("enable_neighbour_settle", "Other outputs, settling to 0.1%", "after each edge of en_i", "us", "extracted"),
    ("enable_neighbour_steady", "Other outputs, steady change", "en_i low", "%", "extracted"),
]


def printed(path):
    """Every 'name = number' line of a bench's command log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, flags=re.M):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise DatasheetError(f"{path}: {name} = {value} is not a number") from error
    return figures


def required(path, names):
    """The figures of one log, each of the listed names among them."""
    figures = printed(path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def bench_figures(bench, names, log="command.log"):
    """{corner: {name: value}} for the listed figures, each of which must be there."""
    return {corner: required(os.path.join(RUN, bench, corner, log), names) for corner in CORNERS}


def number(value, digits=3):
    return f"{float(value):.{digits}g}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for record in [header] + rows:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    return "\n".join(lines) + "\n"


def corner_values(values, name):
    """{corner: value} of one row of the run, which must be there with at least one value."""
    found = values.get(name)
    if not found:
        raise DatasheetError(f"row {name} is not in the run")
    numbers = {corner: float(value) for corner, (value, _) in found.items() if value}
    if not numbers:
        raise DatasheetError(f"row {name} has no value")
    return numbers


def electrical(values, listed=ELECTRICAL):
    rows = []
    for name, parameter, condition, unit, source in listed:
        numbers = corner_values(values, name)
        typical = number(numbers["tt"]) if "tt" in numbers else ""
        rows.append([parameter, condition, number(min(numbers.values())), typical, number(max(numbers.values())),
                     unit, source])
    return list_table(["Parameter", "Conditions", "Min", "Typ (tt)", "Max", "Unit", "Source"], rows,
                      [22, 30, 7, 7, 7, 8, 12])


def errors(trim, model):
    rows = []
    for corner in CORNERS:
        t, m = trim[corner], model[corner]
        rows.append([corner, f"{int(t['tc_code'])} / {int(t['r1_code'])}",
                     number(t["untrimmed_25c_pct"]), number(t["untrimmed_pct"]), number(t["untrimmed_tc_ppm"]),
                     number(t["iout_err_pct"]), number(t["tc_ppm"]),
                     number(m["untrimmed_25c_pct"]), number(m["trimmed_pct"]), number(t["model_err_pct"])])
    return list_table(["Corner", "Codes tc / r1", "Before trim, 25 C (%)", "Before trim, -40 to 85 C (%)",
                       "Before trim, TC (ppm/C)", "After trim (%)", "After trim, TC (ppm/C)",
                       "Model before trim, 25 C (%)", "Model after trim (%)", "Model against transistors (%)"],
                      rows)


def spread(model):
    rows = []
    for corner in CORNERS:
        m = model[corner]
        rows.append([corner, number(m["yield_pct"], 4), number(m["spread_err_p99_pct"]),
                     number(m["spread_err_worst_pct"]), number(m["spread_tc_worst_ppm"]),
                     number(m["untrimmed_sigma_pct"]), number(m["pair_sigma_pct"])])
    return list_table(["Corner", "Yield (%)", "Error after trim, 99th percentile (%)", "Error after trim, worst (%)",
                       "TC after trim, worst (ppm/C)", "Sigma before trim, 25 C (%)", "Pair sigma (%)"], rows)


def areas():
    try:
        with open(LAYOUT_REPORT) as handle:
            figures = json.load(handle)["figures"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"{LAYOUT_REPORT}: unreadable ({error})") from error
    rows = []
    for cell in ("krestel_core", "krestel_trim", "krestel_mirror", "krestel_startup", "krestel_enable",
                 "krestel_bias"):
        key = f"{cell}.area_um2"
        if key not in figures:
            raise DatasheetError(f"{LAYOUT_REPORT}: no {key}")
        rows.append([cell, f"{float(figures[key]):,.0f}"])
    return list_table(["Cell", "Area (um²)"], rows)


def register(values):
    rows = []
    for name, figure, source in (("logic_bench", "Failed checks, self-checking testbench", "RTL, Icarus"),
                                 ("logic_reset", "Unknown outputs after reset", "RTL, Icarus"),
                                 ("flow_routed", "Violations after detailed routing", "routed, OpenROAD"),
                                 ("flow_setup_slack", "Worst setup slack, slow and fast, 5% derate (ns)",
                                  "routed, OpenROAD"),
                                 ("flow_hold_slack", "Worst hold slack, slow and fast, 5% derate (ns)",
                                  "routed, OpenROAD")):
        found = values.get(name, {}).get("tt", (None, ""))[0]
        if not found:
            raise DatasheetError(f"row {name} is not in the run")
        rows.append([figure, number(found, 4), source])
    return list_table(["Figure", "Value", "Source"], rows)


def span(values, unit, digits=3):
    low, high = min(values), max(values)
    if number(low, digits) == number(high, digits):
        return f"{number(low, digits)} {unit}"
    return f"{number(low, digits)} to {number(high, digits)} {unit}"


def states(values, enable):
    """The modes table: supply current and outputs in each state, over the three corners."""
    def row(name):
        return list(corner_values(values, name).values())

    running = [enable[corner]["supply_running_ua"] for corner in CORNERS]
    switched = [enable[corner]["supply_off_ua"] for corner in CORNERS]
    rows = [["1", "1", "running", span(running, "uA"), "10 uA each after trim"],
            ["1", "0", "output i off", span(switched, "uA"),
             f"output i at most {number(max(row('enable_off')))} nA, the others within "
             f"{number(max(row('enable_neighbour_steady')))}% of their current"],
            ["0", "any", "standby", span(row("standby_supply"), "nA"),
             f"each at most {number(max(row('standby_output')))} nA"]]
    return list_table(["ena", "en_i", "State", "Supply current (vdd and vdd_su)", "Outputs"], rows)


TRANSITION = os.path.join(ROOT, "build", "signoff", "krestel_bias.sim.transition", "spec", "transition", "tt")

# the phases of one wake: name, what happens, and the figure that ends it
PHASES = [
    ("kick", "The injector drives x from vdd_su through about 140 kohm, and two bounded sinks pull vp and vc "
             "down towards vss_su. A 16/3.2 copy on vp stops both sinks and the injector once the mirror carries "
             "about half its running current, so the sinks never act on a running mirror.", "kick_end_us"),
    ("trip", "The detector's copy of the mirror current passes its trip and the nand turns the injector's "
             "enable off. The loop takes x, vp and the gates the rest of the way to their running levels.",
     "trip_us"),
    ("hold", "The steering switches hold every unit's drain at vss from the kick until a timer of about 2 us "
             "after the trip runs out, so that no charge from the kick reaches an output. A second timer of "
             "about 8 us from the kick releases the outputs whatever the detector does.", "release_us"),
    ("release", "The outputs rise once, through the steering gates' 230 kohm and 2 pF edge, to within 1% of "
                "their running current.", "wake_us"),
]


def transition(figures):
    """The phases of the transition run's wake, each with the time at which it ends."""
    rows = [[phase, text, f"ends {number(figures[name])} us after ena rises"] for phase, text, name in PHASES]
    rows[-1][2] += f", {number(figures['overshoot_pct'])}% over its final current at most"
    return list_table(["Phase", "What happens", "At tt"], rows, [14, 60, 26])


def fill(text, tables):
    """The document with each marked block replaced by its table."""
    for name, table in tables.items():
        pattern = re.compile(rf"(^\.\. begin {name}\b[^\n]*\n).*?(^\.\. end {name}\s*$)", flags=re.M | re.S)
        if len(pattern.findall(text)) != 1:
            raise DatasheetError(f"the document has no single block for {name}")
        text = pattern.sub(lambda match: match.group(1) + "\n" + table + "\n" + match.group(2), text)
    return text


def main(path):
    values = read_values(os.path.join(RUN, "values.csv"), {row["name"]: row for row in rows_of(CONFIGURATIONS)})
    trim = bench_figures("trim", ["tc_code", "r1_code", "iout_err_pct", "tc_ppm", "model_err_pct",
                                  "untrimmed_25c_pct", "untrimmed_pct", "untrimmed_tc_ppm"])
    model = bench_figures("model", ["untrimmed_25c_pct", "trimmed_pct", "yield_pct", "spread_err_p99_pct",
                                    "spread_err_worst_pct", "spread_tc_worst_ppm", "untrimmed_sigma_pct",
                                    "pair_sigma_pct"])
    enable = bench_figures("enable", ["supply_running_ua", "supply_off_ua"], "post.log")
    wake = required(os.path.join(TRANSITION, "post.log"), [phase[-1] for phase in PHASES] + ["overshoot_pct"])
    tables = {"electrical": electrical(values), "errors": errors(trim, model), "spread": spread(model),
              "register": register(values), "areas": areas(), "modes": electrical(values, MODES),
              "states": states(values, enable), "transition": transition(wake)}
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(fill(text, tables))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "datasheet.rst"))
    except (DatasheetError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
