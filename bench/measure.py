import math
import numbers

import numpy as np


class MeasureError(ValueError):
    pass


def _series(name, values):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name}: not real numbers")
    array = array.astype(float).reshape(-1)
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: NaN or inf")
    return array


def _scalar(name, value):
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value[()]
    if not isinstance(value, numbers.Real) or isinstance(value, (bool, np.bool_)):
        raise MeasureError(f"{name}: not a real number")
    number = float(value)
    if not math.isfinite(number):
        raise MeasureError(f"{name}: NaN or inf")
    return number


def _time_axis(t, y):
    t = _series("t", t)
    y = _series("y", y)
    if t.size != y.size:
        raise MeasureError(f"t has {t.size} samples, y has {y.size}")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("t is not strictly increasing")
    return t, y


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.empty((len(rows), len(names)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            data[number - 2] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or inf in data")

    return {name: data[:, k].copy() for k, name in enumerate(names)}


def iout_err_pct(currents, nominal=10e-6):
    nominal = _scalar("nominal", nominal)
    if nominal <= 0:
        raise MeasureError("nominal current must be positive")
    parts = [_series("current", np.ravel(current)) for current in currents]
    if not parts:
        raise MeasureError("no output currents")
    values = np.concatenate(parts)
    return float(np.max(np.abs(values / nominal - 1.0)) * 100.0)


def worst_relative_error_pct(predicted, measured):
    """Largest |predicted / measured - 1| in percent, the two broadcast against each other."""
    predicted = np.asarray(predicted)
    measured = np.asarray(measured)
    if predicted.dtype.kind not in "iuf" or measured.dtype.kind not in "iuf":
        raise MeasureError("not real numbers")
    try:
        predicted, measured = np.broadcast_arrays(predicted.astype(float), measured.astype(float))
    except ValueError as error:
        raise MeasureError(f"shapes {predicted.shape} and {measured.shape} do not match") from error
    if predicted.size == 0:
        raise MeasureError("empty")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(measured))):
        raise MeasureError("NaN or inf")
    if np.any(measured <= 0):
        raise MeasureError("a measured current is not positive")
    return float(np.max(np.abs(predicted / measured - 1.0)) * 100.0)


def settling_time(t, y, t_start, tol=0.01, final=None):
    t, y = _time_axis(t, y)
    t_start = _scalar("t_start", t_start)
    if not t[0] <= t_start <= t[-1]:
        raise MeasureError(f"t_start {t_start:g} outside {t[0]:g}..{t[-1]:g}")
    final = y[-1] if final is None else _scalar("final", final)
    if final == 0:
        raise MeasureError("final value is zero, a relative band cannot be judged")
    tol = _scalar("tol", tol)
    if tol <= 0:
        raise MeasureError("tol must be positive")
    band = tol * abs(final)

    outside = np.flatnonzero(np.abs(y - final) > band)
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == y.size - 1:
        return math.inf

    level = final + band if y[k] > final else final - band
    t_enter = t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k])
    return max(0.0, float(t_enter - t_start))


def worst_settling_time(t, ys, t_start, tol=0.01, finals=None):
    ys = list(ys)
    if not ys:
        raise MeasureError("no outputs")
    finals = [None] * len(ys) if finals is None else list(finals)
    if len(finals) != len(ys):
        raise MeasureError(f"{len(ys)} outputs, {len(finals)} final values")
    return max(settling_time(t, y, t_start, tol, final) for y, final in zip(ys, finals))


def crossing_time(t, y, level, rising=True):
    t, y = _time_axis(t, y)
    level = _scalar("level", level)
    if rising:
        hits = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        hits = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    if hits.size == 0:
        raise MeasureError(f"y never crosses {level:g} {'rising' if rising else 'falling'}")
    k = hits[0]
    return float(t[k] + (level - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k]))


def box_tc_ppm(temps, currents):
    temps = _series("temps", temps)
    currents = _series("currents", currents)
    if temps.size != currents.size:
        raise MeasureError(f"{temps.size} temperatures, {currents.size} currents")
    if np.unique(temps).size < 2:
        raise MeasureError("fewer than two distinct temperatures")
    mean = currents.mean()
    if mean <= 0:
        raise MeasureError("mean current is not positive")
    span = temps.max() - temps.min()
    return float((currents.max() - currents.min()) / (mean * span) * 1e6)


def worst_box_tc_ppm(temps, currents_list):
    currents_list = list(currents_list)
    if not currents_list:
        raise MeasureError("no outputs")
    return max(box_tc_ppm(temps, currents) for currents in currents_list)


def line_sensitivity_pct_per_v(v, i, v_low=1.62, v_high=1.98, v_mid=1.8):
    v = _series("v", v)
    i = _series("i", i)
    if v.size != i.size:
        raise MeasureError(f"{v.size} voltages, {i.size} currents")
    order = np.argsort(v)
    v, i = v[order], i[order]
    if v.size < 2 or np.any(np.diff(v) <= 0):
        raise MeasureError("sweep voltages are not distinct")
    if not v_low < v_mid < v_high:
        raise MeasureError("need v_low < v_mid < v_high")

    # allow a microvolt at the sweep ends, since ngspice accumulates the step and can end just short
    if v[0] > v_low + 1e-6 or v[-1] < v_high - 1e-6:
        raise MeasureError(f"sweep {v[0]:g}..{v[-1]:g} V does not cover {v_low:g}..{v_high:g} V")

    i_low, i_mid, i_high = np.interp([v_low, v_mid, v_high], v, i)
    if i_mid <= 0:
        raise MeasureError("current at v_mid is not positive")
    return float(abs(i_high - i_low) / i_mid / (v_high - v_low) * 100.0)


def worst_line_sensitivity(v, currents_list, v_low=1.62, v_high=1.98, v_mid=1.8):
    currents_list = list(currents_list)
    if not currents_list:
        raise MeasureError("no outputs")
    return max(line_sensitivity_pct_per_v(v, i, v_low, v_high, v_mid) for i in currents_list)


def ripple_pct_per_v(i_ac_mag, i_dc, v_ac=1.0):
    if isinstance(i_ac_mag, numbers.Complex) and not isinstance(i_ac_mag, numbers.Real):
        i_ac_mag = abs(i_ac_mag)
    i_ac = abs(_scalar("i_ac", i_ac_mag))
    i_dc = _scalar("i_dc", i_dc)
    v_ac = _scalar("v_ac", v_ac)
    if i_dc <= 0:
        raise MeasureError("DC output current is not positive")
    if v_ac <= 0:
        raise MeasureError("ripple amplitude is not positive")
    return i_ac / i_dc / v_ac * 100.0


def worst_ripple(i_ac_mags, i_dcs, v_ac=1.0):
    i_ac_mags, i_dcs = list(i_ac_mags), list(i_dcs)
    if not i_ac_mags or len(i_ac_mags) != len(i_dcs):
        raise MeasureError(f"{len(i_ac_mags)} AC and {len(i_dcs)} DC currents")
    return max(ripple_pct_per_v(i_ac, i_dc, v_ac) for i_ac, i_dc in zip(i_ac_mags, i_dcs))


def pair_mismatch_pct(currents):
    currents = _series("currents", currents)
    if currents.size != 4:
        raise MeasureError(f"need four output currents, got {currents.size}")
    if np.any(currents <= 0):
        raise MeasureError("an output current is not positive")
    return float(100.0 * (currents[0] - currents[1]) / currents.mean())


def loop_gain(tv, ti):
    """Return ratio of a positive-feedback loop from double injection at one node."""
    tv = np.asarray(tv, dtype=complex).reshape(-1)
    ti = np.asarray(ti, dtype=complex).reshape(-1)
    if tv.size == 0 or tv.size != ti.size:
        raise MeasureError(f"{tv.size} voltage and {ti.size} current ratios")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("injection ratios hold NaN or inf")

    # tv = v(driver side) / v(load side), ti = i(from driver side) / i(into load side)
    denominator = tv + ti - 2.0
    if np.any(denominator == 0):
        raise MeasureError("injection ratios give no loop gain")
    return (tv * ti - 1.0) / denominator


def loop_gain_peak(tv, ti):
    return float(np.max(np.abs(loop_gain(tv, ti))))


def zero_crossings(x, y):
    """Every x where y changes sign, by linear interpolation, in sweep order."""
    x = _series("x", x)
    y = _series("y", y)
    if x.size != y.size or x.size < 2:
        raise MeasureError(f"x has {x.size} samples, y has {y.size}")
    signed = np.flatnonzero(y != 0)
    crossings = []
    for i, j in zip(signed[:-1], signed[1:]):
        if np.sign(y[i]) == np.sign(y[j]):
            continue
        if j == i + 1:
            crossings.append(float(x[i] - y[i] * (x[j] - x[i]) / (y[j] - y[i])))
        else:
            crossings.append(float(np.mean(x[i + 1:j])))
    return crossings


def value_at(x, y, point):
    """y at point by linear interpolation, which must lie inside the sweep."""
    x = _series("x", x)
    y = _series("y", y)
    point = _scalar("point", point)
    if x.size != y.size:
        raise MeasureError(f"x has {x.size} samples, y has {y.size}")
    if not x.min() <= point <= x.max():
        raise MeasureError(f"{point:g} lies outside the sweep {x.min():g}..{x.max():g}")
    order = np.argsort(x)
    return float(np.interp(point, x[order], y[order]))


def window_mean(t, y, start, stop):
    """Time average of y from start to stop, by the trapezoid rule on a non-uniform time axis."""
    t, y = _time_axis(t, y)
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not start < stop:
        raise MeasureError(f"window {start:g}..{stop:g} is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} lies outside {t[0]:g}..{t[-1]:g}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def trip_margins_pct(sustain, trip, operating):
    """How far the start-up's trip current lies above the core's self-holding current and below its
    operating current, each in percent of that current; a trip outside the two gives a negative margin."""
    sustain = _scalar("sustain", sustain)
    trip = _scalar("trip", trip)
    operating = _scalar("operating", operating)
    if min(sustain, trip, operating) <= 0:
        raise MeasureError("currents must be positive")
    if not sustain < operating:
        raise MeasureError(f"sustain current {sustain:g} is not below the operating current {operating:g}")
    return (trip / sustain - 1) * 100, (1 - trip / operating) * 100


def compliance_range(v, i, v_ref, tol=0.01):
    """Lowest and highest output voltage of the unbroken stretch around v_ref where |i / i(v_ref) - 1| <= tol."""
    v, i = _time_axis(v, i)
    v_ref = _scalar("v_ref", v_ref)
    if not v[0] <= v_ref <= v[-1]:
        raise MeasureError(f"reference {v_ref} V outside the sweep {v[0]} to {v[-1]} V")
    reference = value_at(v, i, v_ref)
    if reference <= 0:
        raise MeasureError("no output current at the reference voltage")
    inside = np.abs(i / reference - 1.0) <= tol
    start = int(np.searchsorted(v, v_ref))
    if not inside[min(start, v.size - 1)]:
        raise MeasureError("the sweep point next to the reference is already outside the tolerance")
    low = start
    while low > 0 and inside[low - 1]:
        low -= 1
    high = min(start, v.size - 1)
    while high < v.size - 1 and inside[high + 1]:
        high += 1
    return float(v[low]), float(v[high])


def recovery_time(t, ys, t_start, targets, tol=0.01):
    """Time from t_start until every y stays within tol of its target, which must hold at the table's end.

    A y that ends outside its band never recovered inside the table, and gets the table's length
    after t_start, so that the figure fails any limit shorter than the window.
    """
    t = _series("t", t)
    window = float(t[-1]) - _scalar("t_start", t_start)
    if window <= 0:
        raise MeasureError(f"t_start {t_start:g} is not before the table's end {t[-1]:g}")
    return min(worst_settling_time(t, ys, t_start, tol, targets), window)


def excursion_pct(t, y, start, stop, reference):
    """Largest |y / reference - 1| in percent from start to stop."""
    t, y = _time_axis(t, y)
    reference = _scalar("reference", reference)
    if reference == 0:
        raise MeasureError("reference is zero")
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} lies outside {t[0]:g}..{t[-1]:g} or is empty")
    inside = (t >= start) & (t <= stop)
    return float(np.max(np.abs(y[inside] / reference - 1.0)) * 100.0)


def overshoot_pct(t, ys, start, finals):
    """Largest (max y / final - 1) in percent from start to the table's end, worst output; 0 with no overshoot."""
    ys = list(ys)
    finals = list(finals)
    if not ys:
        raise MeasureError("no outputs")
    if len(finals) != len(ys):
        raise MeasureError(f"{len(ys)} outputs, {len(finals)} final values")
    start = _scalar("start", start)
    worst = 0.0
    for y, final in zip(ys, finals):
        times, values = _time_axis(t, y)
        final = _scalar("final", final)
        if final <= 0:
            raise MeasureError("final current is not positive")
        if not times[0] <= start < times[-1]:
            raise MeasureError(f"start {start:g} outside {times[0]:g}..{times[-1]:g}")
        worst = max(worst, float(np.max(values[times >= start])) / final - 1.0)
    return worst * 100.0
