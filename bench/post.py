#!/usr/bin/env python3
"""Figures of one bench from the tables that its deck wrote in $SIGNOFF_DIR."""

import os
import sys

import numpy as np

import measure

NOMINAL = 10e-6

# a bench whose outputs are this far from nominal has found the zero-current state
DEAD_PCT = 30.0
# an event's final current this far from the current before it is a wrong state
RECOVERED_PCT = 5.0
# an event that ends in a wrong state has no final current to overshoot, and prints this instead
NOT_SETTLED_PCT = 100.0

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
    branch, overshoot = [], []
    for ramp, name in (("f", "10us"), ("s", "1ms")):
        currents = outputs(columns, f"{ramp}out")
        start = measure.crossing_time(t, columns[f"{ramp}supply"], CROSSING)
        settle = measure.worst_settling_time(t, currents, start)
        print(f"settle_{name}_us = {settle * 1e6:.4g}")
        if ramp == "f":
            reference = [measure.value_at(t, current, FUNC_TIME) for current in currents]
        errors = [abs(c[-1] / r - 1) * 100 for c, r in zip(currents, reference)]
        match = max(match, max(errors))
        # from the ramp's start: the outputs may peak before the supply reaches 1.62 V
        overshoot.append(NOT_SETTLED_PCT if max(errors) > RECOVERED_PCT else
                         measure.overshoot_pct(t, currents, t[0], [c[-1] for c in currents]))
        branch.append(float(np.mean(columns[f"{ramp}branch"][late])))
        print(f"branch_{name}_ua = {branch[-1] * 1e6:.4g}")
        print(f"overshoot_{name}_pct = {overshoot[-1]:.4g}")
    print(f"final_match_pct = {match:.4g}")
    print(f"overshoot_pct = {max(overshoot):.4g}")
    print(f"branch_ua = {max(branch) * 1e6:.4g}")


def trip():
    """Core with x forced: equilibria at zero net current, trip where the enable crosses half the supply."""
    core = table("startup_core")
    x = core["v-sweep"]
    net = core["core_net"]
    # the operating point is the highest equilibrium where the net current falls through zero, and the
    # sustaining one the rise through zero just below it; the core may also rest at a few nA below that
    falling, rising = [], []
    for point in measure.zero_crossings(x, net):
        later = net[x > point]
        if later.size == 0:
            raise measure.MeasureError(f"equilibrium at the sweep's end, x = {point:.4g} V")
        (falling if later[0] < 0 else rising).append(point)
    if not falling:
        raise measure.MeasureError("core with x forced has no operating point")
    operating_x = falling[-1]
    below = [point for point in rising if point < operating_x]
    operating = measure.value_at(x, core["core_current"], operating_x)
    if below:
        sustain = measure.value_at(x, core["core_current"], below[-1])
    else:
        # no self-holding state down to the sweep's first point: its current bounds the one below it
        sustain = float(core["core_current"][0])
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


# power modes: no mode changes before 40 us, 30 us after the 10 us ramp
MODE_START = 40e-6
RUNNING_WINDOW = 10e-6
FINAL_WINDOW = 2e-6
WAKE = 100e-6
STANDBY_WINDOW = 10e-6
# the simulator's step can straddle the wake edge, so the window ends a little before it
STANDBY_GUARD = 1e-6
ENA_PULSES = [20e-9, 200e-9, 2e-6, 20e-6]
DIP_END = 61e-6
# output k is off from the first time to the second, and is judged on for ENABLE_SEGMENT after it,
# which ends 1 us before the next output's window
ENABLE_OFF = [(50e-6, 60e-6), (70e-6, 80e-6), (90e-6, 100e-6), (110e-6, 120e-6)]
ENABLE_SEGMENT = 9e-6
# the settling windows stop short of the next edge, which the simulator may already have taken
ENABLE_GUARD = 0.1e-6
ENABLE_WINDOW = 2e-6
NEIGHBOUR_BAND = 0.001


def running(t, currents, end=MODE_START):
    """Each output's mean over the window before the first mode change, which must be the running state."""
    values = [measure.window_mean(t, current, end - RUNNING_WINDOW, end) for current in currents]
    require_running(values, "running state")
    return values


def recovered(t, currents, start, before):
    """Settling from start to each output's final current, as the start-up rows judge it, and the overshoot over it.

    The core's last percent still drifts 30 us after a ramp, so the current before the event is only a check:
    a final current more than RECOVERED_PCT from it is a wrong state, which gets the table's length after start
    and NOT_SETTLED_PCT of overshoot.
    """
    finals = [measure.window_mean(t, current, t[-1] - FINAL_WINDOW, t[-1]) for current in currents]
    if any(abs(final / reference - 1) * 100 > RECOVERED_PCT for final, reference in zip(finals, before)):
        return float(t[-1] - start), NOT_SETTLED_PCT
    return measure.recovery_time(t, currents, start, finals), measure.overshoot_pct(t, currents, start, finals)


def standby():
    columns = table("standby")
    t = columns["time"]
    reference = running(t, outputs(columns, "aout"))
    supply, leak, wake, overshoot, branch = [], [], [], [], []
    for name in ("a", "b"):
        window = (WAKE - STANDBY_GUARD - STANDBY_WINDOW, WAKE - STANDBY_GUARD)
        supply.append(measure.window_mean(t, column(columns, f"{name}supply"), *window))
        leak.append(max(abs(measure.window_mean(t, current, *window)) for current in outputs(columns, f"{name}out")))
        time, peak = recovered(t, outputs(columns, f"{name}out"), WAKE, reference)
        wake.append(time)
        overshoot.append(peak)
        branch.append(measure.window_mean(t, column(columns, f"{name}branch"), t[-1] - STANDBY_WINDOW, t[-1]))
        print(f"supply_{name}_na = {supply[-1] * 1e9:.4g}")
        print(f"wake_{name}_us = {wake[-1] * 1e6:.4g}")
        print(f"overshoot_{name}_pct = {overshoot[-1]:.4g}")
    print(f"supply_na = {max(supply) * 1e9:.4g}")
    print(f"output_na = {max(leak) * 1e9:.4g}")
    print(f"wake_us = {max(wake) * 1e6:.4g}")
    print(f"overshoot_pct = {max(overshoot):.4g}")
    print(f"branch_ua = {max(branch) * 1e6:.4g}")


def pulse():
    columns = table("pulse")
    t = columns["time"]
    recovery, overshoot = [], []
    for k, width in enumerate(ENA_PULSES):
        currents = outputs(columns, f"p{k}out")
        time, peak = recovered(t, currents, MODE_START + width, running(t, currents))
        recovery.append(time)
        overshoot.append(peak)
        print(f"recovery_{width * 1e9:.0f}ns_us = {recovery[-1] * 1e6:.4g}")
        print(f"overshoot_{width * 1e9:.0f}ns_pct = {overshoot[-1]:.4g}")
    print(f"recovery_us = {max(recovery) * 1e6:.4g}")
    print(f"overshoot_pct = {max(overshoot):.4g}")


def dip():
    columns = table("dip")
    t = columns["time"]
    after = t >= DIP_END
    restart, overshoot = [], []
    for name in ("a", "b"):
        currents = outputs(columns, f"{name}out")
        back = measure.crossing_time(t[after], column(columns, f"{name}supply")[after], CROSSING)
        time, peak = recovered(t, currents, back, running(t, currents))
        restart.append(time)
        # the overshoot counts from the dip's start, since the outputs may come back before the crossing
        overshoot.append(peak if peak == NOT_SETTLED_PCT else
                         measure.overshoot_pct(t, currents, MODE_START, [c[-1] for c in currents]))
        print(f"restart_{name}_us = {restart[-1] * 1e6:.4g}")
        print(f"overshoot_{name}_pct = {overshoot[-1]:.4g}")
    print(f"restart_us = {max(restart) * 1e6:.4g}")
    print(f"overshoot_pct = {max(overshoot):.4g}")


def transition():
    """Phases of one wake after running: the kick, the trip, the release and the settling."""
    columns = table("transition")
    t = columns["time"]
    after = t >= WAKE
    half = measure.value_at(t, column(columns, "supply"), WAKE) / 2
    phases = {
        "kick_end": measure.crossing_time(t[after], column(columns, "sk")[after], half, rising=False),
        "trip": measure.crossing_time(t[after], column(columns, "en")[after], half),
        "release": measure.crossing_time(t[after], column(columns, "hold")[after], half, rising=False),
    }
    currents = outputs(columns, "out")
    time, peak = recovered(t, currents, WAKE, running(t, currents))
    for name, at in phases.items():
        print(f"{name}_us = {(at - WAKE) * 1e6:.4g}")
    print(f"wake_us = {time * 1e6:.4g}")
    print(f"overshoot_pct = {peak:.4g}")


# tc and r1 of the four fixtures of bench/wake_codes.sp, which wake at WAKE_CODES_AT
WAKE_CODES = [(0, 0), (0, 31), (31, 0), (31, 31)]
WAKE_CODES_AT = 60e-6
# the lowest running output at the code extremes is 4.6 uA, a stuck core gives under 3 uA
CODE_FLOOR = 3e-6


def wake_codes():
    """Wake at the code extremes, against each fixture's own final current, since none has a running past."""
    columns = table("wake_codes")
    t = columns["time"]
    wake = []
    for k, (tc, r1) in enumerate(WAKE_CODES):
        currents = outputs(columns, f"w{k}out")
        finals = [measure.window_mean(t, current, t[-1] - STANDBY_WINDOW, t[-1]) for current in currents]
        if min(finals) < CODE_FLOOR:
            # a fixture that never started has no final current to settle to
            wake.append(t[-1] - WAKE_CODES_AT)
        else:
            wake.append(measure.recovery_time(t, currents, WAKE_CODES_AT, finals))
        print(f"wake_{tc}_{r1}_us = {wake[-1] * 1e6:.4g}")
    print(f"wake_us = {max(wake) * 1e6:.4g}")


def enable():
    columns = table("enable")
    t = columns["time"]
    currents = outputs(columns)
    initial = running(t, currents, ENABLE_OFF[0][0])
    supply = column(columns, "supply")
    first = ENABLE_OFF[0][0]
    print(f"supply_running_ua = {measure.window_mean(t, supply, first - ENABLE_WINDOW, first) * 1e6:.4g}")
    off, peak, settle, steady, on, drawn = [], [], [], [], [], []
    for k, (low, high) in enumerate(ENABLE_OFF):
        end = high + ENABLE_SEGMENT
        # each window is judged against the outputs just before it, which leaves out the core's slow
        # settling over the run; an output found dead there is judged against its first running value
        before = [measure.window_mean(t, current, low - ENABLE_WINDOW, low) for current in currents]
        before = [value if abs(value / NOMINAL - 1) * 100 <= DEAD_PCT else reference
                  for value, reference in zip(before, initial)]
        off.append(abs(measure.window_mean(t, currents[k], high - ENABLE_WINDOW, high)))
        drawn.append(measure.window_mean(t, supply, high - ENABLE_WINDOW, high))
        on.append(measure.recovery_time(t[t <= end], [currents[k][t <= end]], high, [before[k]]))
        for j in range(4):
            if j == k:
                continue
            peak.append(measure.excursion_pct(t, currents[j], low, end, before[j]))
            # against the line through the means before the fall and at the end of the on segment,
            # which takes out the core's own slow drift over the 19 us
            switched = measure.window_mean(t, currents[j], high - ENABLE_WINDOW, high)
            after = measure.window_mean(t, currents[j], end - ENABLE_WINDOW, end)
            share = (high - low) / (end - low)
            steady.append(abs(switched / (before[j] + (after - before[j]) * share) - 1) * 100)
            for start, stop in ((low, high - ENABLE_GUARD), (high, end)):
                inside = (t >= start - ENABLE_WINDOW) & (t <= stop)
                final = measure.window_mean(t, currents[j], stop - ENABLE_WINDOW / 2, stop)
                if final == 0:
                    # an output that went dead gives no band to settle into: it fails the row instead
                    settle.append(stop - start)
                    continue
                settle.append(measure.recovery_time(t[inside], [currents[j][inside]], start, [final],
                                                    NEIGHBOUR_BAND))
        print(f"off{k}_na = {off[-1] * 1e9:.4g}")
        print(f"on{k}_us = {on[-1] * 1e6:.4g}")
    print(f"supply_off_ua = {max(drawn) * 1e6:.4g}")
    print(f"off_na = {max(off) * 1e9:.4g}")
    print(f"neighbour_peak_pct = {max(peak):.4g}")
    print(f"neighbour_settle_us = {max(settle) * 1e6:.4g}")
    print(f"neighbour_steady_pct = {max(steady):.4g}")
    print(f"on_time_us = {max(on) * 1e6:.4g}")


BENCHES = {"codes": codes, "compliance": compliance, "dip": dip, "enable": enable, "func": func, "iq": iq,
           "line": line, "mismatch": mismatch, "noise": noise, "psrr": psrr, "pulse": pulse, "standby": standby,
           "startup": startup, "stab": stab, "transition": transition, "trip": trip,
           "wake_codes": wake_codes}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except (measure.MeasureError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
