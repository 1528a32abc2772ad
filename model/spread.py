"""Trimmed yield over mismatch: the kit's sigmas drawn on the model, each sample trimmed by the procedure."""

from dataclasses import dataclass

import numpy as np

from krestel import Mismatch, output_currents
from trim import trim

# the kit's Pelgrom coefficients (models_global.spice) and res_high_po's head (models_resistors.spice)
NFET_VT = 3.356e-3          # V·um
PFET_VT = 5.856e-3          # V·um
RES_BODY = 2.06e-2          # relative, ·um
RES_HEAD = 6.3e-2           # relative, ·sqrt(um)
HEAD_OHM_UM = 345.8312      # head resistance times its width
HEAD_WIDTH_ADD = 0.1558     # um


class _Missing(Exception):
    def __init__(self, point):
        super().__init__(point)
        self.point = point


@dataclass(frozen=True)
class Spread:
    tc_code: np.ndarray
    r1_code: np.ndarray
    clamped: np.ndarray
    worst_err_pct: np.ndarray       # each sample's largest output error over temperature
    tc_ppm: np.ndarray              # each sample's worst box TC
    untrimmed_pct: np.ndarray       # output 0 at centred codes, 25 C, against nominal
    pair_pct: np.ndarray            # output 0 against output 1, untrimmed

    def share(self, limit_pct=6.0, limit_ppm=250.0):
        return float(np.mean((self.worst_err_pct <= limit_pct) & (self.tc_ppm <= limit_ppm)))


def _resistor_sigma(process_unit_ohms, width, length):
    """Relative sigma of one res_high_po unit: body and head, weighted by their share of the unit."""
    head = HEAD_OHM_UM / (width + HEAD_WIDTH_ADD)
    share = head / process_unit_ohms
    return (1 - share) * RES_BODY / np.sqrt(width * length), share * RES_HEAD / np.sqrt(width + HEAD_WIDTH_ADD)


def draw(design, process, count, seed):
    """count samples of core, divider, string, R1 and mirror mismatch."""
    rng = np.random.default_rng(seed)

    def resistors(unit, ohms, shape):
        body, head = _resistor_sigma(ohms, *unit)
        return body * rng.standard_normal(shape) + head * rng.standard_normal(shape)

    nmos = NFET_VT / np.sqrt(np.prod(design.nmos_unit))
    pmos = PFET_VT / np.sqrt(np.prod(design.pmos_unit))

    return Mismatch(
        vt_a=nmos * rng.standard_normal(count),
        vt_b=nmos * rng.standard_normal((count, design.k)).mean(axis=1),
        divider_a=resistors(design.divider_unit, process.divider.r25, (count, design.divider_units)),
        divider_b=resistors(design.divider_unit, process.divider.r25, (count, design.divider_units)),
        string=resistors(design.string_unit, process.string.r25, (count, design.string_units)),
        r1={name: resistors(design.r1_unit, process.r1_unit.r25, (count, units))
            for name, units in design.r1_units.items()},
        vt_mp_a=pmos * rng.standard_normal(count),
        vt_mp_b=pmos * rng.standard_normal(count),
        vt_out=pmos * rng.standard_normal((count, 4, design.output_units)).mean(axis=2),
    )


def trim_each(design, process, mismatch, target_slope, nominal):
    """The trim procedure on every sample, its measurements evaluated together for all samples at once."""
    count = len(mismatch.vt_a)
    known = [dict() for _ in range(count)]
    results = [None] * count
    waiting = list(range(count))
    while waiting:
        wanted = {}
        for index in waiting:
            def measure(*point, index=index):
                if point not in known[index]:
                    raise _Missing(point)
                return known[index][point]
            try:
                results[index] = trim(measure, target_slope, nominal)
            except _Missing as missing:
                wanted[index] = missing.point
        waiting = list(wanted)

        # one vectorised solve for each temperature and supply asked for
        for temp, vdd in {point[:2] for point in wanted.values()}:
            group = [index for index, point in wanted.items() if point[:2] == (temp, vdd)]
            tc = np.array([wanted[index][2] for index in group])
            r1 = np.array([wanted[index][3] for index in group])
            values = output_currents(design, process, temp, vdd, tc, r1, mismatch.take(np.array(group)))[:, 0]
            for index, value in zip(group, values):
                known[index][wanted[index]] = float(value)
    return results


def box_tc_ppm(temps, currents):
    """Worst box TC over the outputs, currents shaped (samples, temperatures, outputs)."""
    span = np.max(temps) - np.min(temps)
    return ((currents.max(axis=1) - currents.min(axis=1)) / (currents.mean(axis=1) * span) * 1e6).max(axis=1)


def trimmed_spread(design, process, vdd, temps, target_slope, nominal=10e-6, count=10000, seed=1):
    mismatch = draw(design, process, count, seed)
    results = trim_each(design, process, mismatch, target_slope, nominal)
    tc = np.array([result.tc_code for result in results])
    r1 = np.array([result.r1_code for result in results])

    currents = np.stack([output_currents(design, process, temp, vdd, tc, r1, mismatch) for temp in temps], axis=1)
    untrimmed = output_currents(design, process, 25.0, 1.8, 16, 16, mismatch)
    return Spread(
        tc_code=tc,
        r1_code=r1,
        clamped=np.array([result.clamped for result in results]),
        worst_err_pct=np.abs(currents / nominal - 1).max(axis=(1, 2)) * 100,
        tc_ppm=box_tc_ppm(temps, currents),
        untrimmed_pct=(untrimmed[:, 0] / nominal - 1) * 100,
        pair_pct=(untrimmed[:, 0] / untrimmed[:, 1] - 1) * 100,
    )
