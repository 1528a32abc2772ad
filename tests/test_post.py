import re

import numpy as np
import pytest

import measure
import post


def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[key], dtype=float) for key in names])
    with open(folder / f"{name}.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def figures(capsys):
    text = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.M)}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def steady(time, values):
    return {"time": time, **{f"iout{k}": np.full(time.size, value) for k, value in enumerate(values)}}


@pytest.mark.parametrize("values", [(10.3e-6, 10e-6, 9.9e-6, 10e-6), (10e-6, 9.9e-6, 10e-6, 10.3e-6)])
def test_func_takes_the_worst_output(folder, capsys, values):
    write(folder, "func", steady(np.linspace(0, 120e-6, 13), values))
    post.func()
    assert figures(capsys)["iout_err_pct"] == pytest.approx(3.0, rel=1e-6)


def test_func_needs_the_100_us_point(folder):
    write(folder, "func", steady(np.linspace(0, 80e-6, 9), (10e-6,) * 4))
    with pytest.raises(measure.MeasureError):
        post.func()


def test_missing_table_fails(folder):
    with pytest.raises(measure.MeasureError):
        post.func()


def test_mismatch_sign_follows_the_pair(folder, capsys):
    write(folder, "mismatch", steady(np.linspace(0, 120e-6, 13), (9.95e-6, 10.05e-6, 10e-6, 10e-6)))
    post.mismatch()
    assert figures(capsys)["pair_pct"] == pytest.approx(-1.0, rel=1e-6)


def test_psrr_known_ratio_and_dead_state(folder, capsys):
    frequency = np.logspace(3, 8, 51)
    write(folder, "psrr_op", {"iout0": [10e-6], "iout1": [10e-6], "iout2": [10e-6], "iout3": [10e-6]})
    ripple = {f"ripple{k}": np.full(frequency.size, 0.2e-6 if k == 2 else 0.1e-6) for k in range(4)}
    write(folder, "psrr", {"frequency": frequency, "supply": np.ones(frequency.size), **ripple})
    post.psrr()
    assert figures(capsys)["ripple_pct_per_v"] == pytest.approx(2.0, rel=1e-6)

    write(folder, "psrr_op", {"iout0": [1e-9], "iout1": [1e-9], "iout2": [1e-9], "iout3": [1e-9]})
    with pytest.raises(measure.MeasureError):
        post.psrr()


def test_iq_subtracts_the_outputs(folder, capsys):
    time = np.linspace(80e-6, 120e-6, 41)
    write(folder, "iq", {"supply": np.full(time.size, 61e-6), **steady(time, (10e-6,) * 4)})
    post.iq()
    assert figures(capsys)["quiescent_ua"] == pytest.approx(21.0, rel=1e-6)


def test_stab_peak_of_a_known_loop(folder, capsys):
    frequency = np.logspace(1, 9, 161)
    z_driver = 1 / (1 / 5e6 + 2j * np.pi * frequency * 0.2e-12)
    z_load = 1 / (1 / 150e3 + 2j * np.pi * frequency * 8e-12)
    g = 3e-6
    tv = g * z_driver - z_driver / z_load
    ti = g * z_load - z_load / z_driver
    write(folder, "stab_op", {"iout0": [10e-6], "iout1": [10e-6], "iout2": [10e-6], "iout3": [10e-6]})
    write(folder, "stab", {"frequency": frequency, "tv_re": tv.real, "tv_im": tv.imag,
                           "ti_re": ti.real, "ti_im": ti.imag})
    post.stab()
    assert figures(capsys)["loop_gain_peak"] == pytest.approx(g / (1 / 5e6 + 1 / 150e3), rel=1e-3)


def write_core(folder, trip=0.6, supply=1.8):
    # equilibria at x = 0.45 and 0.82 V, mb's current 0.2 uA at the lower one and e-fold every 0.1 V
    x = np.linspace(0.2, 1.0, 161)
    enable = supply / (1 + np.exp(-(x - trip) / 0.01))
    write(folder, "startup_core", {"v-sweep": x, "core_net": -(x - 0.45) * (x - 0.82),
                                   "core_current": 0.2e-6 * np.exp((x - 0.45) / 0.1),
                                   "enable": enable, "supply": np.full(x.size, supply)})


def test_startup_known_settling(folder, capsys):
    time = np.linspace(0, 1.2e-3, 120001)
    fast = np.clip(time / 10e-6, 0, 1) * 1.8
    slow = np.clip(time / 1e-3, 0, 1) * 1.8
    fast_cross = 1.62 / 1.8 * 10e-6
    slow_cross = 1.62 / 1.8 * 1e-3
    tau = 2e-6

    def settling(start, final):
        return final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)) * (time > start)

    columns = {"time": time, "fsupply": fast, "ssupply": slow}
    for k in range(4):
        columns[f"fout{k}"] = settling(fast_cross, 10e-6)
        columns[f"sout{k}"] = settling(slow_cross - 50e-6, 10e-6)
    columns["fbranch"] = np.full(time.size, 0.2e-6)
    columns["sbranch"] = np.full(time.size, 0.3e-6)
    write(folder, "startup", columns)

    post.startup()

    found = figures(capsys)
    assert found["settle_10us_us"] == pytest.approx(tau * np.log(100) * 1e6, rel=0.01)
    assert found["settle_1ms_us"] == 0
    assert found["branch_ua"] == pytest.approx(0.3, rel=1e-6)
    assert found["final_match_pct"] < 0.01
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_startup_overshoot_takes_the_worse_ramp(folder, capsys, order):
    time = np.linspace(0, 1.2e-3, 120001)
    columns = {"time": time, "fsupply": np.clip(time / 10e-6, 0, 1) * 1.8,
               "ssupply": np.clip(time / 1e-3, 0, 1) * 1.8,
               "fbranch": np.full(time.size, 0.2e-6), "sbranch": np.full(time.size, 0.2e-6)}
    for ramp, start, peak in zip("fs", (12e-6, 0.9e-3), (0.06, 0.25)[::order]):
        after = np.clip(time - start, 0, None) / 2e-6
        for k in range(4):
            columns[f"{ramp}out{k}"] = np.where(time > start, 10e-6 * (1 + peak * after * np.exp(1 - after)), 0.0)
    write(folder, "startup", columns)
    post.startup()
    found = figures(capsys)
    assert found["overshoot_pct"] == pytest.approx(25.0, rel=1e-3)
    assert found["overshoot_10us_pct"] == pytest.approx((6.0, 25.0)[::order][0], rel=1e-3)


def test_trip_known_margins(folder, capsys):
    write_core(folder)
    post.trip()
    found = figures(capsys)
    assert found["sustain_ua"] == pytest.approx(0.2, rel=1e-3)
    assert found["operating_ua"] == pytest.approx(0.2 * np.exp(3.7), rel=1e-3)
    assert found["trip_ua"] == pytest.approx(0.2 * np.exp(1.5), rel=1e-3)
    assert found["trip_above_sustain_pct"] == pytest.approx((np.exp(1.5) - 1) * 100, rel=1e-3)
    assert found["trip_below_operating_pct"] == pytest.approx((1 - np.exp(-2.2)) * 100, rel=1e-3)


def write_ramps(folder, points, slow_final):
    """Both ramps settle at 12 us and 0.9 ms, the slow one to slow_final, with a 0.2 uA branch."""
    time = np.linspace(0, 1.2e-3, points)
    columns = {"time": time, "fsupply": np.clip(time / 10e-6, 0, 1) * 1.8,
               "ssupply": np.clip(time / 1e-3, 0, 1) * 1.8,
               "fbranch": np.full(time.size, 0.2e-6), "sbranch": np.full(time.size, 0.2e-6)}
    for k in range(4):
        columns[f"fout{k}"] = np.where(time > 12e-6, 10e-6, 0.0)
        columns[f"sout{k}"] = np.where(time > 0.9e-3, slow_final, 0.0)
    write(folder, "startup", columns)


def test_startup_flags_a_stuck_slow_ramp(folder, capsys):
    write_ramps(folder, 12001, 0.4e-6)
    post.startup()
    found = figures(capsys)
    assert found["final_match_pct"] == pytest.approx(96.0, rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(post.NOT_SETTLED_PCT)


def test_zero_crossings_both_directions():
    x = np.linspace(0, 1, 101)
    assert measure.zero_crossings(x, (x - 0.3) * (x - 0.7)) == pytest.approx([0.3, 0.7], abs=1e-9)
    assert measure.zero_crossings(x[::-1], ((x - 0.3) * (x - 0.7))[::-1]) == pytest.approx([0.7, 0.3], abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.zero_crossings(x, x[:-1])


def test_value_at_refuses_points_outside_the_sweep():
    assert measure.value_at([1, 2, 3], [10, 20, 30], 2.5) == pytest.approx(25)
    assert measure.value_at([3, 2, 1], [30, 20, 10], 2.5) == pytest.approx(25)
    with pytest.raises(measure.MeasureError):
        measure.value_at([1, 2, 3], [10, 20, 30], 3.5)


def test_trip_below_sustain_is_negative(folder, capsys):
    write_core(folder, trip=0.4)
    post.trip()
    found = figures(capsys)
    assert found["trip_above_sustain_pct"] == pytest.approx((np.exp(-0.5) - 1) * 100, rel=1e-3)
    assert found["trip_below_operating_pct"] > 0


def test_trip_needs_the_crossing(folder):
    write_core(folder, trip=1.5)
    with pytest.raises(measure.MeasureError):
        post.trip()


def test_trip_needs_its_table(folder):
    with pytest.raises(measure.MeasureError):
        post.trip()


def codes_columns(time):
    return {"time": time, "supply": np.clip(time / 10e-6, 0, 1) * 1.8}


def steady_codes(time):
    """Five fixtures at 0.1 uA of branch and 10 uA on every output."""
    columns = codes_columns(time)
    for k in range(5):
        columns[f"branch{k}"] = np.full(time.size, 0.1e-6)
        for j in range(4):
            columns[f"c{k}out{j}"] = np.full(time.size, 10e-6)
    return columns


def write_codes(folder, branches, floors):
    # fixture k holds branches[k] and floors[k] on output 2 before the step, and the reverse order after it
    time = np.linspace(0, 120e-6, 1201)
    after = time > post.CODE_STEP
    columns = codes_columns(time)
    for k in range(5):
        columns[f"branch{k}"] = np.where(after, branches[4 - k], branches[k])
        for j in range(4):
            low = np.where(after, floors[4 - k], floors[k])
            columns[f"c{k}out{j}"] = low if j == 2 else np.full(time.size, 10e-6)
    write(folder, "codes", columns)


@pytest.mark.parametrize("order", [1, -1])
def test_codes_takes_the_worst(folder, capsys, order):
    branches = [0.1e-6, 0.15e-6, 0.2e-6, 0.4e-6, 0.3e-6][::order]
    floors = [6e-6, 5e-6, 3e-6, 7e-6, 8e-6][::order]
    write_codes(folder, branches, floors)
    post.codes()
    found = figures(capsys)
    assert found["branch_ua"] == pytest.approx(0.4, rel=1e-6)
    assert found["output_floor_ua"] == pytest.approx(3.0, rel=1e-6)
    assert found["branch_0_0_ua"] == pytest.approx(branches[0] * 1e6, rel=1e-6)
    assert found["branch_16_16_to_0_0_ua"] == pytest.approx(branches[0] * 1e6, rel=1e-6)
    assert found["floor_31_0_ua"] == pytest.approx(floors[3] * 1e6, rel=1e-6)


def test_codes_branch_window_is_the_settled_end(folder, capsys):
    time = np.linspace(0, 120e-6, 1201)
    columns = codes_columns(time)
    for k in range(5):
        # a start-up pulse early in each phase must not count once it has ended
        pulse = ((time > 12e-6) & (time < 20e-6)) | ((time > 50e-6) & (time < 60e-6))
        columns[f"branch{k}"] = np.where(pulse, 5e-6, 0.1e-6)
        for j in range(4):
            columns[f"c{k}out{j}"] = np.full(time.size, 10e-6)
    write(folder, "codes", columns)
    post.codes()
    assert figures(capsys)["branch_ua"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("missing", ["branch4", "c4out3", "supply"])
def test_codes_needs_every_fixture(folder, missing):
    columns = steady_codes(np.linspace(0, 120e-6, 1201))
    del columns[missing]
    write(folder, "codes", columns)
    with pytest.raises(measure.MeasureError):
        post.codes()


def test_codes_needs_the_whole_run(folder):
    write(folder, "codes", steady_codes(np.linspace(0, 45e-6, 451)))
    with pytest.raises(measure.MeasureError):
        post.codes()


def test_codes_settling_after_start_and_step(folder, capsys):
    time = np.linspace(0, 120e-6, 12001)
    columns = codes_columns(time)
    crossing = 1.62 / 1.8 * 10e-6
    for k in range(5):
        columns[f"branch{k}"] = np.full(time.size, 0.1e-6)
        # outputs rise 3 us after the crossing with a 1 us time constant, then halve at the step
        rise = np.clip(time - crossing - 3e-6, 0, None)
        level = np.where(time > post.CODE_STEP, 5e-6, 10e-6)
        tau = 2e-6 if k == 3 else 1e-6
        fall = np.exp(-np.clip(time - post.CODE_STEP, 0, None) / tau) * (time > post.CODE_STEP) * 5e-6
        for j in range(4):
            columns[f"c{k}out{j}"] = level * (1 - np.exp(-rise / 1e-6)) * (time > crossing + 3e-6) + fall
    write(folder, "codes", columns)
    post.codes()
    found = figures(capsys)
    assert found["settle_us"] == pytest.approx(3 + np.log(100), rel=0.01)
    assert found["step_settle_us"] == pytest.approx(2 * np.log(100), rel=0.01)


def write_net(folder, net):
    x = np.linspace(0.02, 1.0, 491)
    write(folder, "startup_core", {"v-sweep": x, "core_net": net(x),
                                   "core_current": 0.2e-6 * np.exp((x - 0.45) / 0.1),
                                   "enable": 1.8 / (1 + np.exp(-(x - 0.6) / 0.01)), "supply": np.full(x.size, 1.8)})


def test_trip_skips_the_low_resting_state(folder, capsys):
    # stable at 0.1 V, sustaining at 0.45 V, operating at 0.82 V
    write_net(folder, lambda x: -(x - 0.1) * (x - 0.45) * (x - 0.82))
    post.trip()
    found = figures(capsys)
    assert found["sustain_ua"] == pytest.approx(0.2, rel=1e-3)
    assert found["operating_ua"] == pytest.approx(0.2 * np.exp(3.7), rel=1e-3)


def test_trip_without_a_sustaining_state_takes_the_sweep_start(folder, capsys):
    write_net(folder, lambda x: 0.82 - x)
    post.trip()
    found = figures(capsys)
    assert found["sustain_ua"] == pytest.approx(0.2 * np.exp(-4.3), rel=1e-3)
    assert found["trip_below_operating_pct"] == pytest.approx((1 - np.exp(-2.2)) * 100, rel=1e-3)


def test_trip_needs_an_operating_point(folder):
    write_net(folder, lambda x: x - 0.45)
    with pytest.raises(measure.MeasureError):
        post.trip()
