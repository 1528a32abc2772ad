#!/usr/bin/env python3
"""Figures of one bench from the tables that its deck wrote in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

import measure

NOMINAL = 10e-6

# a bench whose outputs are this far from nominal has found the zero-current state
DEAD_PCT = 30.0

FUNC_TIME = 100e-6
BRANCH_WINDOW = 50e-6
RIPPLE_FREQUENCY = 1e6
# compliance: the stretch of output voltage within 1% of the current at a typical bias node
COMPLIANCE_REFERENCE = 0.7

# a ramp to exactly 1.62 V reaches it only at its last point
CROSSING = 1.62 - 1e-6


def table(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return measure.read_table(os.path.join(folder, f"{name}.dat"))


def column(columns, name):
    if name not in columns:
        raise measure.MeasureError(f"no column {name}")
    return columns[name]


def outputs(columns, prefix="iout"):
    missing = [f"{prefix}{k}" for k in range(4) if f"{prefix}{k}" not in columns]
    if missing:
        raise measure.MeasureError(f"no column {', '.join(missing)}")
    return [columns[f"{prefix}{k}"] for k in range(4)]


def require_running(finals, bench):
    error = measure.iout_err_pct(finals, NOMINAL)
    print(f"iop_err_pct = {error:.4g}")
    if error > DEAD_PCT:
        raise measure.MeasureError(f"{bench}: outputs {error:.1f}% from nominal, not the running state")


def stab():
    require_running([c[-1] for c in outputs(table("stab_op"))], "stab")
    columns = table("stab")
    tv = columns["tv_re"] + 1j * columns["tv_im"]
    ti = columns["ti_re"] + 1j * columns["ti_im"]
    gain = np.abs(measure.loop_gain(tv, ti))
    frequency = columns["frequency"]
    print(f"loop_gain_peak = {gain.max():.4g}")
    print(f"loop_gain_peak_hz = {frequency[np.argmax(gain)]:.4g}")


def currents_at(columns, time):
    return [measure.value_at(columns["time"], current, time) for current in outputs(columns)]


def func():
    currents = currents_at(table("func"), FUNC_TIME)
    for k, current in enumerate(currents):
        print(f"iout{k}_ua = {current * 1e6:.5g}")
    print(f"iout_err_pct = {measure.iout_err_pct(currents, NOMINAL):.4g}")


def mismatch():
    currents = currents_at(table("mismatch"), FUNC_TIME)
    require_running(currents, "mismatch")
    print(f"pair_pct = {measure.pair_mismatch_pct(currents):.4g}")


def line():
    columns = table("line")
    currents = outputs(columns)
    require_running([c[-1] for c in currents], "line")
    print(f"sens_pct_per_v = {measure.worst_line_sensitivity(columns['supply'], currents):.4g}")


def psrr():
    operating = [float(c[-1]) for c in outputs(table("psrr_op"))]
    require_running(operating, "psrr")
    columns = table("psrr")
    frequency = columns["frequency"]
    supply = measure.value_at(frequency, columns["supply"], RIPPLE_FREQUENCY)
    ripples = [measure.value_at(frequency, columns[f"ripple{k}"], RIPPLE_FREQUENCY) for k in range(4)]
    print(f"ripple_pct_per_v = {measure.worst_ripple(ripples, operating, supply):.4g}")


def iq():
    columns = table("iq")
    currents = outputs(columns)
    require_running([c[-1] for c in currents], "iq")
    supply = float(np.mean(columns["supply"]))
    delivered = sum(float(np.mean(current)) for current in currents)
    print(f"supply_ua = {supply * 1e6:.4g}")
    print(f"quiescent_ua = {(supply - delivered) * 1e6:.4g}")


def noise():
    require_running([c[-1] for c in outputs(table("noise_op"))], "noise")
    densities = [float(table(f"noise{k}")["onoise_spectrum"][0]) for k in range(4)]
    print(f"in_pa_rthz = {max(densities) * 1e12:.4g}")


def startup():
    columns = table("startup")
    t = columns["time"]
    late = t >= t[-1] - BRANCH_WINDOW
    match = 0.0
    branch = []
    for ramp, name in (("f", "10us"), ("s", "1ms")):
        currents = outputs(columns, f"{ramp}out")
        start = measure.crossing_time(t, columns[f"{ramp}supply"], CROSSING)
        settle = measure.worst_settling_time(t, currents, start)
        print(f"settle_{name}_us = {settle * 1e6:.4g}")
        if ramp == "f":
            reference = [measure.value_at(t, current, FUNC_TIME) for current in currents]
        match = max(match, max(abs(c[-1] / r - 1) * 100 for c, r in zip(currents, reference)))
        branch.append(float(np.mean(columns[f"{ramp}branch"][late])))
        print(f"branch_{name}_ua = {branch[-1] * 1e6:.4g}")
    print(f"final_match_pct = {match:.4g}")
    print(f"branch_ua = {max(branch) * 1e6:.4g}")

    # core with x forced: equilibria at zero net current, trip where the enable crosses half the supply
    core = table("startup_core")
    x = core["v-sweep"]
    equilibria = measure.zero_crossings(x, core["core_net"])
    if len(equilibria) != 2:
        raise measure.MeasureError(f"core with x forced has {len(equilibria)} equilibria, not two")
    sustain, operating = (measure.value_at(x, core["core_current"], point) for point in equilibria)
    trip_x = measure.crossing_time(x, core["enable"], core["supply"][0] / 2)
    trip = measure.value_at(x, core["core_current"], trip_x)
    above, below = measure.trip_margins_pct(sustain, trip, operating)
    print(f"sustain_ua = {sustain * 1e6:.4g}")
    print(f"operating_ua = {operating * 1e6:.4g}")
    print(f"trip_ua = {trip * 1e6:.4g}")
    print(f"trip_above_sustain_pct = {above:.4g}")
    print(f"trip_below_operating_pct = {below:.4g}")


# start and step codes of the five fixtures in bench/code_extremes.sp
CODE_RUNS = [((0, 0), (31, 31)), ((31, 31), (0, 0)), ((0, 31), (31, 0)), ((31, 0), (0, 31)), ((16, 16), (0, 0))]
CODE_STEP = 50e-6
CODE_WINDOW = 10e-6


def codes():
    columns = table("codes")
    t = columns["time"]
    start = measure.crossing_time(t, column(columns, "supply"), CROSSING)
    branch = []
    floor = []
    settle = []
    step_settle = []
    for k, (first, second) in enumerate(CODE_RUNS):
        currents = outputs(columns, f"c{k}out")
        supply_current = column(columns, f"branch{k}")
        first = "_".join(str(code) for code in first)
        second = "_".join(str(code) for code in second)
        for name, end in ((first, CODE_STEP), (f"{first}_to_{second}", t[-1])):
            window = (end - CODE_WINDOW, end)
            branch.append(measure.window_mean(t, supply_current, *window))
            floor.append(min(measure.window_mean(t, current, *window) for current in currents))
            print(f"branch_{name}_ua = {branch[-1] * 1e6:.4g}")
            print(f"floor_{name}_ua = {floor[-1] * 1e6:.4g}")
        before = t <= CODE_STEP
        settle.append(measure.worst_settling_time(t[before], [c[before] for c in currents], start))
        step_settle.append(measure.worst_settling_time(t, currents, CODE_STEP))
        print(f"settle_{first}_us = {settle[-1] * 1e6:.4g}")
    print(f"settle_us = {max(settle) * 1e6:.4g}")
    print(f"step_settle_us = {max(step_settle) * 1e6:.4g}")
    print(f"branch_ua = {max(branch) * 1e6:.4g}")
    print(f"output_floor_ua = {min(floor) * 1e6:.4g}")


def compliance():
    columns = table("compliance")
    require_running([float(np.median(column(columns, "iout1")))], "compliance")
    vout = column(columns, "vout")
    low, high = measure.compliance_range(vout, column(columns, "iout0"), COMPLIANCE_REFERENCE)
    print(f"low_v = {low:.4g}")
    print(f"headroom_v = {float(np.max(column(columns, 'supply'))) - high:.4g}")


BENCHES = {"codes": codes, "compliance": compliance, "func": func, "iq": iq, "line": line, "mismatch": mismatch,
           "noise": noise,
           "psrr": psrr, "startup": startup, "stab": stab}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except (measure.MeasureError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
