"""Process quantities of the model from block simulations at one corner."""

import numpy as np
from scipy.optimize import least_squares

from krestel import T_REF, Mos, Ratio, Resistor, Switch, ekv_current, switch_resistance, threshold_shift


class FitError(ValueError):
    pass


def _columns(count, *arrays):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float).reshape(-1)
        if array.size != count:
            raise FitError(f"{array.size} values where {count} were expected")
        if not np.all(np.isfinite(array)):
            raise FitError("NaN or inf in the block data")
        out.append(array)
    return out


def _log_ratio(model, data):
    """log(model / data), with a large residual where a trial parameter set gives no positive model value."""
    ratio = model / data
    good = np.isfinite(ratio) & (ratio > 0)
    return np.where(good, np.log(np.where(good, ratio, 1.0)), 10.0)


def fit_mos(temp, vgs, vsb, vds, current, vt_guess=0.6):
    """One unit's VT, beta and slope factor at each temperature, with body, drain and mobility terms shared."""
    temp, vgs, vsb, vds, current = _columns(np.size(current), temp, vgs, vsb, vds, current)
    temps = np.unique(temp)
    if temps.size < 3 or current.size < 10 * temps.size:
        raise FitError("a channel fit needs ten points at each of three temperatures or more")
    if np.any(current <= 0):
        raise FitError("non-positive drain current in the fitted range")
    index = np.searchsorted(temps, temp)
    count = temps.size

    def unpack(p):
        return Mos(temps=tuple(temps), vt=tuple(p[:count]), beta=tuple(np.exp(p[count:2 * count])),
                   n=tuple(p[2 * count:3 * count]), theta=p[-4], gamma1=p[-3], gamma2=p[-2], dibl=p[-1] * 1e-3)

    def residual(p):
        vt, log_beta, n = p[:count][index], p[count:2 * count][index], p[2 * count:3 * count][index]
        shift = threshold_shift(p[-3], p[-2], p[-1] * 1e-3, vsb, vds)
        return _log_ratio(ekv_current(vgs - vt - shift, n, np.exp(log_beta), p[-4], temp), current)

    start = np.r_[np.full(count, vt_guess), np.full(count, np.log(1e-3)), np.full(count, 1.35), 0.5, 0.2, 0.0, 4.0]
    solution = least_squares(residual, start, max_nfev=20000)
    if not solution.success:
        raise FitError(f"channel fit did not converge: {solution.message}")
    return unpack(solution.x), float(np.sqrt(np.mean(solution.fun ** 2)))


def fit_resistor(temp, ohms):
    temp, ohms = _columns(np.size(ohms), temp, ohms)
    if np.unique(temp).size < 3:
        raise FitError("a resistor fit needs three temperatures")
    if np.any(ohms <= 0):
        raise FitError("non-positive resistance")
    tc2, tc1, r25 = np.polyfit(temp - T_REF, ohms, 2)
    return Resistor(r25=float(r25), tc1=float(tc1 / r25), tc2=float(tc2 / r25))


def fit_switch(temp, gate, source, ohms):
    temp, gate, source, ohms = _columns(np.size(ohms), temp, gate, source, ohms)
    if np.unique(temp).size < 2 or np.unique(source).size < 2:
        raise FitError("a switch fit needs two temperatures and two source voltages")
    if np.any(ohms <= 0):
        raise FitError("non-positive switch resistance")

    names = list(Switch.__dataclass_fields__)
    scale = np.array([1, 1e-3, 0.1, 1e-3, 1])

    def residual(p):
        return _log_ratio(switch_resistance(Switch(**dict(zip(names, p * scale))), temp, gate, source), ohms)

    solution = least_squares(residual, np.array([0.5, -1.0, 1.0, 1.0, 1.5]), max_nfev=4000)
    if not solution.success:
        raise FitError(f"switch fit did not converge: {solution.message}")
    return Switch(**dict(zip(names, solution.x * scale)))


def fit_ratio(temp, vdd, ratio):
    """Mirror ratio over nominal, less one, as a quadratic in temperature and linear in supply."""
    temp, vdd, ratio = _columns(np.size(ratio), temp, vdd, ratio)
    if np.unique(temp).size < 3 or np.unique(vdd).size < 2:
        raise FitError("a ratio fit needs three temperatures and two supplies")
    dt = temp - T_REF
    basis = np.column_stack([np.ones_like(dt), dt, dt ** 2, vdd - 1.8])
    coefficients, *_ = np.linalg.lstsq(basis, ratio - 1, rcond=None)
    return Ratio(*(float(c) for c in coefficients))
