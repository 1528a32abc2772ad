"""Output current of the reference against temperature, supply and both trim codes.

The loop is the core equation of the architecture with the x-node bleed:

    a_A·x + (1 - a_A)·v_tap = VGS(I_A, vsb = 0)                     (MA)
    a_B·x + (1 - a_B)·v_tap = v_sb + VGS(I_B / K, vsb = v_sb)        (MB)
    v_sb = R1·(I_B + (vdd - v_sb) / R_feed)
    I_A = m_x·I_B - I_bleed(x),   I_out = m_out·I_B

Design constants are typed here. Process quantities come from fit.py, one set a corner.
"""

from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_C = 273.15
T_REF = 25.0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    k: int = 4
    divider_units: int = 32
    a_units: int = 21               # ga to tap, of 32
    b_units: int = 30               # gb to tap, of 32
    string_top: int = 58
    string_steps: int = 31
    string_bottom: int = 15
    tree_levels: int = 5
    feed_units: int = 32
    r1_base_units: int = 10
    r1_half_units: int = 2          # in parallel below the base
    r1_bits: tuple = (("par", 4), ("par", 2), ("ser", 1), ("ser", 2), ("ser", 4))
    output_units: int = 2           # per output, against mp_b's one
    x_units: int = 1                # mp_a
    # drawn units, w and l in um
    nmos_unit: tuple = (10, 4)
    pmos_unit: tuple = (64, 6.4)
    divider_unit: tuple = (0.35, 250)
    feed_unit: tuple = (0.35, 250)      # the divider's strip
    string_unit: tuple = (0.35, 38.4)
    r1_unit: tuple = (1.41, 8.8)
    r1_switch: tuple = (40, 0.15)
    tree_switch: tuple = (0.5, 0.5)

    @property
    def string_units(self):
        return self.string_top + self.string_steps + self.string_bottom

    @property
    def r1_units(self):
        """Units of each R1 piece by name: the base, its parallel half and the bits."""
        pieces = {"base": self.r1_base_units, "half": self.r1_half_units}
        pieces.update({f"bit{bit}": units for bit, (_, units) in enumerate(self.r1_bits)})
        return pieces


@dataclass(frozen=True)
class Mos:
    """EKV channel with mobility reduction; VT, beta and the slope factor tabulated against temperature."""
    temps: tuple
    vt: tuple                       # at vsb = 0 and vds = 0
    beta: tuple
    n: tuple
    theta: float
    gamma1: float
    gamma2: float
    dibl: float


@dataclass(frozen=True)
class Resistor:
    """One unit resistor: r25·(1 + tc1·dT + tc2·dT²)."""
    r25: float
    tc1: float
    tc2: float


@dataclass(frozen=True)
class Switch:
    """Triode switch: 1 / (beta·(vgs - VT)), VT rising with the source voltage."""
    vt0: float
    vt_t1: float
    vt_s: float
    beta0: float
    beta_exp: float


@dataclass(frozen=True)
class Ratio:
    """Mirror ratio over its nominal: 1 + c0 + c_t·dT + c_t2·dT² + c_v·(vdd - 1.8)."""
    c0: float
    c_t: float
    c_t2: float
    c_v: float


@dataclass(frozen=True)
class Process:
    nmos: Mos
    pmos: Mos
    divider: Resistor
    string: Resistor
    r1_unit: Resistor
    r1_switch: Switch
    tree_switch: Switch
    x_ratio: Ratio
    out_ratio: Ratio


@dataclass(frozen=True)
class Mismatch:
    """Deviations of each sample's devices; every field has the samples on its first axis."""
    vt_a: np.ndarray                # MA's threshold, V
    vt_b: np.ndarray                # MB's, mean of its K units
    divider_a: np.ndarray           # (n, 32) relative unit deviations, x end first
    divider_b: np.ndarray
    string: np.ndarray              # (n, 104), x end first
    r1: dict                        # segment name -> (n, units)
    vt_mp_a: np.ndarray             # mirror thresholds (|VT| rise), V
    vt_mp_b: np.ndarray
    vt_out: np.ndarray              # (n, 4), mean of each output's units

    def take(self, index):
        return Mismatch(**{name: ({key: value[index] for key, value in part.items()} if isinstance(part, dict)
                                  else part[index]) for name, part in self.__dict__.items()})


def kelvin(temp):
    return np.asarray(temp, dtype=float) + ZERO_C


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * kelvin(temp)


# devices

@lru_cache(maxsize=64)
def _spline(temps, table):
    return CubicSpline(temps, table)


def _against_temperature(mos, table, temp):
    if len(mos.temps) == 1:
        return np.full(np.shape(temp), table[0], dtype=float)
    return _spline(tuple(mos.temps), tuple(table))(np.asarray(temp, dtype=float))


def threshold_shift(gamma1, gamma2, dibl, vsb, vds):
    """Body effect and drain-induced lowering of VT."""
    return gamma1 * vsb + gamma2 * vsb ** 2 - dibl * vds


def threshold(mos, temp, vsb=0.0, vds=0.0):
    return _against_temperature(mos, mos.vt, temp) + threshold_shift(mos.gamma1, mos.gamma2, mos.dibl, vsb, vds)


def beta(mos, temp):
    return _against_temperature(mos, mos.beta, temp)


def slope_factor(mos, temp):
    return _against_temperature(mos, mos.n, temp)


def ekv_current(overdrive, n, beta_, theta, temp):
    """EKV drain current in saturation from VGS - VT, with mobility reduction."""
    ut = thermal_voltage(temp)
    level = np.logaddexp(0.0, overdrive / (2 * n * ut))
    return 2 * n * beta_ * ut ** 2 * level ** 2 / (1 + theta * 2 * n * ut * level)


def drain_current(mos, vgs, temp, vsb=0.0, vds=0.0):
    return ekv_current(vgs - threshold(mos, temp, vsb, vds), slope_factor(mos, temp), beta(mos, temp), mos.theta,
                       temp)


def gate_voltage(mos, current, temp, vsb=0.0, vds=0.0):
    """Inverse of drain_current; NaN where the current is not positive."""
    ut = thermal_voltage(temp)
    n = slope_factor(mos, temp)
    scale = 2 * n * beta(mos, temp) * ut ** 2
    current = np.asarray(current, dtype=float)
    positive = np.where(current > 0, current, np.nan)
    degradation = positive * mos.theta * 2 * n * ut
    level = (degradation + np.sqrt(degradation ** 2 + 4 * scale * positive)) / (2 * scale)
    return threshold(mos, temp, vsb, vds) + 2 * n * ut * (level + np.log(-np.expm1(-level)))


def resistance(unit, temp):
    dt = np.asarray(temp, dtype=float) - T_REF
    return unit.r25 * (1 + unit.tc1 * dt + unit.tc2 * dt ** 2)


def switch_resistance(switch, temp, gate, source):
    """Triode resistance; a switch near cut-off (only far outside the operating point) is floored at 10 mV of drive."""
    dt = np.asarray(temp, dtype=float) - T_REF
    drive = gate - source - (switch.vt0 + switch.vt_t1 * dt + switch.vt_s * source)
    return 1.0 / (switch.beta0 * (kelvin(temp) / kelvin(T_REF)) ** (-switch.beta_exp) * np.maximum(drive, 0.01))


def mirror_ratio(ratio, temp, vdd):
    dt = np.asarray(temp, dtype=float) - T_REF
    return 1 + ratio.c0 + ratio.c_t * dt + ratio.c_t2 * dt ** 2 + ratio.c_v * (vdd - 1.8)


# codes

def code_bits(code, width=5):
    code = np.asarray(code)
    if code.dtype.kind not in "iu" or np.any((code < 0) | (code >= 2 ** width)):
        raise ModelError(f"code {code} is not an integer from 0 to {2 ** width - 1}")
    return [(code >> bit) & 1 for bit in range(width)]


def _units(relative, count, unit_ohms):
    """Unit resistances, shape (..., count), from relative deviations or none."""
    deviation = 0.0 if relative is None else np.asarray(relative, dtype=float)
    return np.asarray(unit_ohms, dtype=float)[..., None] * (1 + deviation) * np.ones(count)


def r1_segments(design, process, temp, mismatch=None):
    """Base and bit segments of R1 in ohm, bit 0 first."""
    unit = resistance(process.r1_unit, temp)
    drawn = mismatch.r1 if mismatch is not None and mismatch.r1 is not None else {}

    def series(name, count):
        return _units(drawn.get(name), count, unit).sum(axis=-1)

    def parallel(name, count):
        return 1.0 / (1.0 / _units(drawn.get(name), count, unit)).sum(axis=-1)

    units = design.r1_units
    base = series("base", units["base"]) + parallel("half", units["half"])
    bits = [(series if kind == "ser" else parallel)(f"bit{bit}", units[f"bit{bit}"])
            for bit, (kind, _) in enumerate(design.r1_bits)]
    return base, bits


def string_split(design, process, code, temp, mismatch=None):
    """String resistance from x down to the selected tap, and from the tap to vss."""
    code_bits(code)
    count = design.string_units
    units = _units(None if mismatch is None else mismatch.string, count, resistance(process.string, temp))
    from_vss = np.cumsum(units[..., ::-1], axis=-1)
    index = np.asarray(design.string_bottom + code - 1)
    shape = np.broadcast_shapes(from_vss.shape[:-1], index.shape)
    below = np.take_along_axis(np.broadcast_to(from_vss, shape + (count,)),
                               np.broadcast_to(index, shape)[..., None], axis=-1)[..., 0]
    return units.sum(axis=-1) - below, below


def divider(design, process, temp, gate_units, relative=None):
    """Total resistance of one gate divider and its ratio a = R(gate to tap) / R(total)."""
    units = _units(relative, design.divider_units, resistance(process.divider, temp))
    total = units.sum(axis=-1)
    return total, units[..., design.divider_units - gate_units:].sum(axis=-1) / total


@dataclass(frozen=True)
class Passives:
    """The resistive network at one temperature and code pair, which the operating point does not move."""
    r1_base: np.ndarray
    r1_segments: list
    r1_bits: list
    above: np.ndarray
    below: np.ndarray
    divider_a: np.ndarray
    a_a: np.ndarray
    divider_b: np.ndarray
    a_b: np.ndarray
    feed: np.ndarray


def passives(design, process, temp, tc_code, r1_code, mismatch=None):
    base, segments = r1_segments(design, process, temp, mismatch)
    above, below = string_split(design, process, tc_code, temp, mismatch)
    divider_a, a_a = divider(design, process, temp, design.a_units, None if mismatch is None else mismatch.divider_a)
    divider_b, a_b = divider(design, process, temp, design.b_units, None if mismatch is None else mismatch.divider_b)
    return Passives(r1_base=base, r1_segments=segments, r1_bits=code_bits(r1_code), above=above, below=below,
                    divider_a=divider_a, a_a=a_a, divider_b=divider_b, a_b=a_b,
                    feed=design.feed_units * resistance(process.divider, temp) * design.feed_unit[1] / design.divider_unit[1])


def r1_resistance(network, process, temp, vdd, v_top):
    """R1 at its code: base and open segments, each closed segment shunted by its switch."""
    bits, segments = network.r1_bits, network.r1_segments
    drawn = network.r1_base + sum((1 - b) * s for b, s in zip(bits, segments))

    # segments stack bit 0 at vss, and each switch's source is the foot of its segment
    total = network.r1_base
    below = 0.0
    for bit, segment in zip(bits, segments):
        on = switch_resistance(process.r1_switch, temp, vdd, v_top * below / drawn)
        piece = np.where(bit == 1, segment * on / (segment + on), segment)
        total = total + piece
        below = below + piece
    return total


def tap_network(design, network, process, temp, vdd, x):
    """Tap voltage over x and the bleed conductance from x, with the tree's Ron between string and dividers."""
    g_div = 1 / network.divider_a + 1 / network.divider_b
    g_above, g_below = 1 / network.above, 1 / network.below

    # tree Ron from the tap estimate without it
    tap_guess = x * (g_div + g_above) / (g_div + g_above + g_below)
    g_tree = 1 / (design.tree_levels * switch_resistance(process.tree_switch, temp, vdd, tap_guess))

    # nodes s (string tap) and t (divider foot), both over x
    #   g_div·(1 - t) = g_tree·(t - s)
    #   g_above·(1 - s) + g_tree·(t - s) = g_below·s
    g_series = g_div * g_tree / (g_div + g_tree)
    s = (g_above + g_series) / (g_above + g_below + g_series)
    t = (g_div + g_tree * s) / (g_div + g_tree)
    return t, g_below * s


# loop

def _offsets(mismatch):
    if mismatch is None:
        return 0.0, 0.0, 0.0, 0.0, np.zeros(4)
    return mismatch.vt_a, mismatch.vt_b, mismatch.vt_mp_a, mismatch.vt_mp_b, mismatch.vt_out


def pmos_gm_over_i(process, current, temp):
    """gm/I of one mirror unit, for its threshold mismatch."""
    step = 1e-3
    return step / (gate_voltage(process.pmos, current * (1 + step), temp, 0.0, 0.3)
                   - gate_voltage(process.pmos, current, temp, 0.0, 0.3))


def _residual(design, process, network, i_b, temp, vdd, mismatch):
    """MA's gate from divider A less the gate voltage that MA's current needs; rises through zero at the operating point."""
    vt_a, vt_b, vt_mp_a, vt_mp_b, _ = _offsets(mismatch)
    mirror_x = np.exp(-pmos_gm_over_i(process, i_b, temp) * (vt_mp_a - vt_mp_b))
    vp = vdd - gate_voltage(process.pmos, i_b, temp, 0.0, 0.3)

    # mb side: sb from R1 and the feed, x from mb's gate through divider b
    sb = i_b * 30e3
    x = np.full(np.shape(i_b), 0.8)
    for _ in range(4):
        r1 = r1_resistance(network, process, temp, vdd, sb)
        sb = r1 * (i_b + vdd / network.feed) / (1 + r1 / network.feed)
        t, g_bleed = tap_network(design, network, process, temp, vdd, x)
        gate_b = sb + gate_voltage(process.nmos, i_b / design.k, temp, sb, vp - sb) + vt_b
        x = gate_b / (network.a_b + (1 - network.a_b) * t)

    # ma side: mp_a's current less the bleed
    i_a = mirror_ratio(process.x_ratio, temp, vdd) * design.x_units * mirror_x * i_b - g_bleed * x
    needed = gate_voltage(process.nmos, i_a, temp, 0.0, x) + vt_a
    return np.where(np.isnan(needed), np.inf, (network.a_a + (1 - network.a_a) * t) * x - needed)


def core_current(design, process, temp, vdd, tc_code, r1_code, mismatch=None, low=1e-6, high=40e-6, steps=48):
    """MB's current at the running operating point, by bisection in log current (a fixed step count)."""
    network = passives(design, process, temp, tc_code, r1_code, mismatch)
    shape = np.broadcast_shapes(np.shape(temp), np.shape(vdd), np.shape(tc_code), np.shape(r1_code),
                                np.shape(_offsets(mismatch)[0]))
    lo = np.full(shape, np.log(low))
    hi = np.full(shape, np.log(high))

    def f(log_i):
        return _residual(design, process, network, np.exp(log_i), temp, vdd, mismatch)

    if np.any(~(f(lo) < 0)) or np.any(~(f(hi) > 0)):
        raise ModelError("no running operating point between the bracket's ends")
    for _ in range(steps):
        middle = (lo + hi) / 2
        above = f(middle) > 0
        hi = np.where(above, middle, hi)
        lo = np.where(above, lo, middle)
    return np.exp((lo + hi) / 2)


def output_currents(design, process, temp, vdd, tc_code, r1_code, mismatch=None):
    """The four outputs, last axis."""
    i_b = core_current(design, process, temp, vdd, tc_code, r1_code, mismatch)
    ratio = mirror_ratio(process.out_ratio, temp, vdd) * design.output_units
    _, _, _, vt_mp_b, vt_out = _offsets(mismatch)
    spread = np.exp(-pmos_gm_over_i(process, i_b, temp)[..., None] * (vt_out - np.asarray(vt_mp_b)[..., None]))
    return (ratio * i_b)[..., None] * spread
