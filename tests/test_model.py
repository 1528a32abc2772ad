import math
from dataclasses import replace

import numpy as np
import pytest

import krestel
from fit import FitError, fit_mos, fit_ratio, fit_resistor, fit_switch
from krestel import Design, ModelError, Mos, Process, Ratio, Resistor, Switch
from spread import box_tc_ppm, draw, trim_each, trimmed_spread
from trim import trim

VERY_HIGH = 1e15


def square_law(vt=0.5, beta=1e-5):
    """n = 1, no mobility, body or drain term: deep in strong inversion this is the square law."""
    return Mos(temps=(25.0,), vt=(vt,), beta=(beta,), n=(1.0,), theta=0.0, gamma1=0.0, gamma2=0.0, dibl=0.0)


def ideal_process(r1_unit=1000.0, divider=VERY_HIGH, string=VERY_HIGH):
    return Process(
        nmos=square_law(),
        pmos=square_law(vt=1.0, beta=1e-3),
        divider=Resistor(divider, 0.0, 0.0),
        string=Resistor(string, 0.0, 0.0),
        r1_unit=Resistor(r1_unit, 0.0, 0.0),
        r1_switch=Switch(vt0=0.5, vt_t1=0.0, vt_s=0.0, beta0=1e3, beta_exp=0.0),
        tree_switch=Switch(vt0=0.5, vt_t1=0.0, vt_s=0.0, beta0=1e-4, beta_exp=0.0),
        x_ratio=Ratio(0.0, 0.0, 0.0, 0.0),
        out_ratio=Ratio(0.0, 0.0, 0.0, 0.0),
    )


# the loop's known answer

@pytest.mark.parametrize("k", [4, 8])
def test_equal_dividers_without_bleed_give_the_beta_multiplier(k):
    beta, target = 1e-5, 10e-6
    r1 = math.sqrt(2 / (target * beta)) * (1 - 1 / math.sqrt(k))
    design = Design(k=k, a_units=24, b_units=24)
    process = ideal_process(r1_unit=r1 / 10.5)
    current = krestel.core_current(design, process, 25.0, 1.8, 16, 31)
    assert current == pytest.approx(2 / (r1 ** 2 * beta) * (1 - 1 / math.sqrt(k)) ** 2, rel=1e-3)
    assert current == pytest.approx(target, rel=1e-3)


def test_unequal_dividers_move_the_current():
    # a_b above a_a adds the threshold term, which raises the current for the same R1
    r1 = math.sqrt(2 / (10e-6 * 1e-5)) * 0.5
    process = ideal_process(r1_unit=r1 / 10.5)
    equal = krestel.core_current(Design(a_units=24, b_units=24), process, 25.0, 1.8, 16, 31)
    unequal = krestel.core_current(Design(a_units=24, b_units=30), process, 25.0, 1.8, 16, 31)
    assert unequal > 1.2 * equal


def test_outputs_are_twice_the_core_current():
    process = ideal_process(r1_unit=math.sqrt(2 / (10e-6 * 1e-5)) * 0.5 / 10.5)
    design = Design(a_units=24, b_units=24)
    outputs = krestel.output_currents(design, process, 25.0, 1.8, 16, 31)
    assert outputs.shape == (4,)
    assert outputs == pytest.approx(2 * krestel.core_current(design, process, 25.0, 1.8, 16, 31), rel=1e-9)


# r1 and tap against their codes

def test_r1_at_both_ends():
    design, process = Design(), ideal_process(r1_unit=1000.0)
    low = krestel.passives(design, process, 25.0, 16, 0)
    assert krestel.r1_resistance(low, process, 25.0, 1.8, 0.2) == pytest.approx(18250.0)

    # every switch closed, each about 1 mohm here, in parallel with its segment
    high = krestel.passives(design, process, 25.0, 16, 31)
    r1 = krestel.r1_resistance(high, process, 25.0, 1.8, 0.2)
    assert 10500.0 < r1 < 10500.0 + 5 * 1e-3
    assert r1 == pytest.approx(10500.0, abs=5e-3)


def test_r1_falls_by_a_quarter_unit_a_code():
    design, process = Design(), ideal_process(r1_unit=1000.0)
    process = replace(process, r1_switch=replace(process.r1_switch, beta0=1e12))
    values = [krestel.r1_resistance(krestel.passives(design, process, 25.0, 16, code), process, 25.0, 1.8, 0.2)
              for code in range(32)]
    assert np.diff(values) == pytest.approx(np.full(31, -250.0), abs=1e-3)


def test_tap_at_both_ends():
    design = Design()
    process = ideal_process(string=1000.0)
    above, below = krestel.string_split(design, process, 0, 25.0)
    assert (above, below) == (pytest.approx(89000.0), pytest.approx(15000.0))
    above, below = krestel.string_split(design, process, 31, 25.0)
    assert (above, below) == (pytest.approx(58000.0), pytest.approx(46000.0))


def test_tap_ratio_without_divider_load_or_tree():
    design = Design()
    process = ideal_process(string=1000.0)
    process = replace(process, tree_switch=replace(process.tree_switch, beta0=1e12))
    for code, expected in ((0, 15 / 104), (31, 46 / 104)):
        network = krestel.passives(design, process, 25.0, code, 16)
        ratio, bleed = krestel.tap_network(design, network, process, 25.0, 1.8, 0.8)
        assert ratio == pytest.approx(expected, rel=1e-6)
        assert bleed == pytest.approx(1 / 104000.0, rel=1e-6)


def test_divider_ratio():
    total, ratio = krestel.divider(Design(), ideal_process(divider=1000.0), 25.0, 21)
    assert total == pytest.approx(32000.0)
    assert ratio == pytest.approx(21 / 32)


# garbled or missing parameters

@pytest.mark.parametrize("code", [32, -1, 2.5])
def test_codes_out_of_range_fail(code):
    with pytest.raises(ModelError):
        krestel.core_current(Design(), ideal_process(), 25.0, 1.8, code, 16)
    with pytest.raises(ModelError):
        krestel.core_current(Design(), ideal_process(), 25.0, 1.8, 16, code)


def test_a_missing_parameter_fails():
    with pytest.raises(TypeError):
        Mos(temps=(25.0,), vt=(0.5,), beta=(1e-5,), n=(1.0,), theta=0.0, gamma1=0.0, gamma2=0.0)


@pytest.mark.parametrize("field, value", [("vt", (math.nan,)), ("beta", (-1e-5,))])
def test_a_garbled_parameter_fails(field, value):
    process = ideal_process(r1_unit=1000.0)
    process = replace(process, nmos=replace(process.nmos, **{field: value}))
    with pytest.raises(ModelError):
        krestel.core_current(Design(a_units=24, b_units=24), process, 25.0, 1.8, 16, 31)


# fits

def test_fit_mos_recovers_its_channel():
    truth = Mos(temps=(-40.0, 25.0, 85.0), vt=(0.68, 0.62, 0.57), beta=(3e-4, 2.4e-4, 2e-4), n=(1.4, 1.35, 1.3),
                theta=0.8, gamma1=0.24, gamma2=-0.05, dibl=0.0036)
    temp, vgs, vsb, vds = (grid.ravel() for grid in np.meshgrid(truth.temps, np.linspace(0.5, 0.9, 21),
                                                                   [0.0, 0.2], [0.5, 1.0], indexing="ij"))
    current = krestel.drain_current(truth, vgs, temp, vsb, vds)
    fitted, rms = fit_mos(temp, vgs, vsb, vds, current)
    assert rms < 1e-6
    for t in truth.temps:
        for i in (1e-6, 5e-6):
            assert krestel.gate_voltage(fitted, i, t, 0.2, 0.7) == pytest.approx(
                krestel.gate_voltage(truth, i, t, 0.2, 0.7), abs=1e-5)


def test_gate_voltage_inverts_drain_current():
    mos = Mos(temps=(-40.0, 85.0), vt=(0.65, 0.55), beta=(3e-4, 2e-4), n=(1.4, 1.3), theta=0.8, gamma1=0.2,
              gamma2=0.0, dibl=0.004)
    vgs = krestel.gate_voltage(mos, 4e-6, 10.0, 0.1, 0.6)
    assert krestel.drain_current(mos, vgs, 10.0, 0.1, 0.6) == pytest.approx(4e-6, rel=1e-9)
    assert np.isnan(krestel.gate_voltage(mos, -1e-6, 10.0))


def test_fit_resistor_exact():
    temps = np.array([-40.0, 25.0, 85.0, 10.0])
    ohms = 2000.0 * (1 + 5e-4 * (temps - 25) + 1.2e-6 * (temps - 25) ** 2)
    fitted = fit_resistor(temps, ohms)
    assert (fitted.r25, fitted.tc1, fitted.tc2) == (pytest.approx(2000.0), pytest.approx(5e-4), pytest.approx(1.2e-6))


def test_fit_switch_recovers_its_resistance():
    truth = Switch(vt0=0.45, vt_t1=-8e-4, vt_s=0.25, beta0=2e-4, beta_exp=1.4)
    temp, gate, source = (grid.ravel() for grid in np.meshgrid([-40.0, 25.0, 85.0], [1.62, 1.98], [0.2, 0.4],
                                                                indexing="ij"))
    ohms = krestel.switch_resistance(truth, temp, gate, source)
    fitted = fit_switch(temp, gate, source, ohms)
    assert krestel.switch_resistance(fitted, 0.0, 1.8, 0.3) == pytest.approx(
        krestel.switch_resistance(truth, 0.0, 1.8, 0.3), rel=1e-4)


def test_fit_ratio_exact():
    temp, vdd = (grid.ravel() for grid in np.meshgrid([-40.0, 25.0, 85.0], [1.62, 1.98], indexing="ij"))
    ratio = 1 + 2e-4 - 3e-6 * (temp - 25) + 1e-8 * (temp - 25) ** 2 + 5e-4 * (vdd - 1.8)
    fitted = fit_ratio(temp, vdd, ratio)
    assert np.allclose([fitted.c0, fitted.c_t, fitted.c_t2, fitted.c_v], [2e-4, -3e-6, 1e-8, 5e-4])


@pytest.mark.parametrize("call", [
    lambda: fit_resistor([25.0, 85.0], [1.0, 1.1]),
    lambda: fit_resistor([-40.0, 25.0, 85.0], [1.0, math.nan, 1.1]),
    lambda: fit_resistor([-40.0, 25.0, 85.0], [1.0, 1.1]),
    lambda: fit_ratio([25.0] * 4, [1.62, 1.98] * 2, [1.0] * 4),
    lambda: fit_switch([25.0, 85.0], [1.8, 1.8], [0.2, 0.2], [1e3, 1.1e3]),
    lambda: fit_mos([25.0] * 40, np.linspace(0.5, 0.9, 40), [0.0] * 40, [0.8] * 40, [1e-6] * 40),
    lambda: fit_mos([25.0, 85.0, -40.0] * 10, np.linspace(0.5, 0.9, 30), [0.0] * 30, [0.8] * 30, [-1e-6] * 30),
])
def test_fits_refuse_bad_data(call):
    with pytest.raises(FitError):
        call()


# spread

def test_box_tc_known():
    temps = np.array([-40.0, 85.0])
    currents = np.array([[[10e-6, 10e-6], [10.125e-6, 9.75e-6]]])
    # 1.25% over 125 C on the first output, 2.5% on the second: the second is the worst
    assert box_tc_ppm(temps, currents)[0] == pytest.approx(0.25e-6 / (9.875e-6 * 125) * 1e6)
    assert box_tc_ppm(temps, currents[:, :, ::-1])[0] == pytest.approx(box_tc_ppm(temps, currents)[0])


def test_draw_sigmas_follow_the_kit():
    design = Design()
    process = ideal_process(r1_unit=2300.0, divider=5e5, string=3.9e4)
    mismatch = draw(design, process, 20000, seed=3)
    assert np.std(mismatch.vt_a) == pytest.approx(3.356e-3 / math.sqrt(40), rel=0.03)
    assert np.std(mismatch.vt_b) == pytest.approx(3.356e-3 / math.sqrt(160), rel=0.03)
    assert np.std(mismatch.vt_out) == pytest.approx(5.856e-3 / math.sqrt(64 * 6.4 * 2), rel=0.03)
    assert mismatch.divider_a.shape == (20000, 32)
    again = draw(design, process, 20000, seed=3)
    assert np.array_equal(mismatch.string, again.string)


def synthetic_process():
    process = ideal_process(r1_unit=2200.0, divider=5e5, string=3.9e4)
    mos = Mos(temps=(-40.0, 25.0, 85.0), vt=(0.66, 0.6, 0.55), beta=(2.6e-3, 2.0e-3, 1.7e-3), n=(1.38, 1.35, 1.33),
              theta=2.0, gamma1=0.24, gamma2=-0.05, dibl=0.0036)
    return replace(process, nmos=mos, pmos=replace(mos, vt=(1.2, 1.1, 1.0), beta=(1.2e-2,) * 3))


def test_batched_trim_equals_one_at_a_time():
    design, process = Design(), synthetic_process()
    mismatch = draw(design, process, 5, seed=7)
    batched = trim_each(design, process, mismatch, -0.0016, 10e-6)
    for index in range(5):
        single = mismatch.take(np.array([index]))

        def measure(temp, vdd, tc, r1):
            return float(krestel.output_currents(design, process, temp, vdd, np.array([tc]), np.array([r1]),
                                                 single)[0, 0])

        alone = trim(measure, -0.0016, 10e-6)
        assert (alone.tc_code, alone.r1_code) == (batched[index].tc_code, batched[index].r1_code)


def test_spread_is_repeatable_and_bounded():
    design, process = Design(), synthetic_process()
    temps = np.array([-40.0, 25.0, 85.0])
    first = trimmed_spread(design, process, 1.8, temps, -0.0016, count=50, seed=2)
    second = trimmed_spread(design, process, 1.8, temps, -0.0016, count=50, seed=2)
    assert np.array_equal(first.worst_err_pct, second.worst_err_pct)
    assert 0.0 <= first.share() <= 1.0
    assert first.share(limit_pct=0.0) == 0.0
