import numpy as np
import pytest

import measure
import post
from test_post import figures, folder, write  # noqa: F401


def recovering(time, start, tau, level=10e-6):
    """Zero until start, then a rise to level with time constant tau."""
    return np.where(time > start, level * (1 - np.exp(-np.clip(time - start, 0, None) / tau)), 0.0)


# recovery and excursion

def test_recovery_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    found = measure.recovery_time(time, [recovering(time, 40e-6, 2e-6)], 40e-6, [10e-6])
    assert found == pytest.approx(2e-6 * np.log(100), rel=1e-3)


@pytest.mark.parametrize("taus", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_recovery_time_takes_the_slowest(taus):
    time = np.linspace(0, 100e-6, 100001)
    currents = [recovering(time, 40e-6, tau) for tau in taus]
    found = measure.recovery_time(time, currents, 40e-6, [10e-6, 10e-6])
    assert found == pytest.approx(3e-6 * np.log(100), rel=1e-3)


def test_recovery_time_of_a_dead_output_is_the_window():
    time = np.linspace(0, 100e-6, 1001)
    found = measure.recovery_time(time, [np.zeros(time.size)], 40e-6, [10e-6])
    assert found == pytest.approx(60e-6)


def test_recovery_time_at_a_wrong_level_is_the_window():
    time = np.linspace(0, 100e-6, 1001)
    found = measure.recovery_time(time, [recovering(time, 40e-6, 1e-6, 5e-6)], 40e-6, [10e-6])
    assert found == pytest.approx(60e-6)


@pytest.mark.parametrize("start, targets", [(100e-6, [10e-6]), (40e-6, [10e-6, 10e-6]), (40e-6, [0.0])])
def test_recovery_time_bad(start, targets):
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, [np.full(time.size, 10e-6)], start, targets)


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_keeps_its_size_either_way(sign):
    time = np.linspace(0, 10e-6, 101)
    current = np.full(time.size, 10e-6)
    current[50] = 10e-6 * (1 + sign * 0.03)
    current[70] = 10e-6 * (1 - sign * 0.01)
    assert measure.excursion_pct(time, current, 1e-6, 9e-6, 10e-6) == pytest.approx(3.0)


def test_excursion_outside_the_window_does_not_count():
    time = np.linspace(0, 10e-6, 101)
    current = np.full(time.size, 10e-6)
    current[5] = 20e-6
    assert measure.excursion_pct(time, current, 1e-6, 9e-6, 10e-6) == pytest.approx(0.0)


@pytest.mark.parametrize("start, stop, reference", [(5e-6, 5e-6, 1e-5), (1e-6, 11e-6, 1e-5), (1e-6, 9e-6, 0.0)])
def test_excursion_bad(start, stop, reference):
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.excursion_pct(time, np.full(time.size, 10e-6), start, stop, reference)


# standby and wake

def standby_columns(time, wake_taus=(2e-6, 2e-6), supply=(20e-9, 20e-9), leak=0.0):
    """Fixture a runs until 40 us, both sleep until 100 us and wake with the given time constants."""
    columns = {"time": time}
    for name, tau, current in zip("ab", wake_taus, supply):
        asleep = (time > (40e-6 if name == "a" else 0)) & (time < post.WAKE)
        columns[f"{name}supply"] = np.where(asleep, current, 60e-6)
        columns[f"{name}branch"] = np.full(time.size, 0.1e-6)
        for k in range(4):
            running = 10e-6 if name == "a" else 0.0
            early = np.where(time < 40e-6, running, leak)
            columns[f"{name}out{k}"] = np.where(time < post.WAKE, early, recovering(time, post.WAKE, tau))
    return columns


@pytest.mark.parametrize("order", [1, -1])
def test_standby_takes_the_worse_case(folder, capsys, order):
    time = np.linspace(0, 140e-6, 140001)
    write(folder, "standby", standby_columns(time, (1e-6, 3e-6)[::order], (20e-9, 50e-9)[::order], 0.4e-9))
    post.standby()
    found = figures(capsys)
    assert found["wake_us"] == pytest.approx(3 * np.log(100), rel=1e-3)
    assert found["supply_na"] == pytest.approx(50, rel=1e-6)
    assert found["output_na"] == pytest.approx(0.4, rel=1e-6)
    assert found["branch_ua"] == pytest.approx(0.1, rel=1e-6)


def test_standby_window_ends_before_the_wake(folder, capsys):
    time = np.linspace(0, 140e-6, 140001)
    columns = standby_columns(time)
    # the simulator's first step past the edge already draws the wake's current
    columns["asupply"] = np.where((time > 99.5e-6) & (time < post.WAKE), 40e-6, columns["asupply"])
    write(folder, "standby", columns)
    post.standby()
    assert figures(capsys)["supply_na"] == pytest.approx(20, rel=1e-6)


def test_standby_wake_that_never_comes_fails_the_row(folder, capsys):
    time = np.linspace(0, 140e-6, 1401)
    columns = standby_columns(time)
    columns["bout2"] = np.zeros(time.size)
    write(folder, "standby", columns)
    post.standby()
    found = figures(capsys)
    assert found["wake_us"] == pytest.approx(40, rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(post.NOT_SETTLED_PCT)


@pytest.mark.parametrize("missing", ["bsupply", "aout3", "abranch"])
def test_standby_needs_every_column(folder, missing):
    columns = standby_columns(np.linspace(0, 140e-6, 1401))
    del columns[missing]
    write(folder, "standby", columns)
    with pytest.raises(measure.MeasureError):
        post.standby()


def test_standby_needs_a_running_reference(folder):
    columns = standby_columns(np.linspace(0, 140e-6, 1401))
    for k in range(4):
        columns[f"aout{k}"] = np.zeros(columns["time"].size)
    write(folder, "standby", columns)
    with pytest.raises(measure.MeasureError):
        post.standby()


# ena pulses and supply dips

def pulse_columns(time, taus):
    columns = {"time": time}
    for k, (width, tau) in enumerate(zip(post.ENA_PULSES, taus)):
        end = post.MODE_START + width
        for j in range(4):
            columns[f"p{k}out{j}"] = np.where(time < post.MODE_START, 10e-6, recovering(time, end, tau))
    return columns


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_takes_the_worst_pulse(folder, capsys, order):
    time = np.linspace(0, 100e-6, 200001)
    taus = [1e-6, 2e-6, 4e-6, 0.5e-6][::order]
    write(folder, "pulse", pulse_columns(time, taus))
    post.pulse()
    found = figures(capsys)
    assert found["recovery_us"] == pytest.approx(4 * np.log(100), rel=1e-3)
    assert found["recovery_20ns_us"] == pytest.approx(taus[0] * 1e6 * np.log(100), rel=1e-3)


def test_pulse_needs_every_fixture(folder):
    columns = pulse_columns(np.linspace(0, 100e-6, 1001), [1e-6] * 4)
    del columns["p3out0"]
    write(folder, "pulse", columns)
    with pytest.raises(measure.MeasureError):
        post.pulse()


def dip_columns(time, taus):
    columns = {"time": time}
    for name, tau in zip("ab", taus):
        back = post.DIP_END + 9e-6
        ramp = np.clip((time - post.DIP_END) / 10e-6, 0, 1) * 1.8
        columns[f"{name}supply"] = np.where(time < post.DIP_END, np.where(time < 40e-6, 1.8, 0.0), ramp)
        for j in range(4):
            columns[f"{name}out{j}"] = np.where(time < 40e-6, 10e-6, recovering(time, back, tau))
    return columns


@pytest.mark.parametrize("order", [1, -1])
def test_dip_times_from_the_crossing_on_the_way_back(folder, capsys, order):
    time = np.linspace(0, 110e-6, 220001)
    write(folder, "dip", dip_columns(time, (1e-6, 2e-6)[::order]))
    post.dip()
    # the outputs start rising 9 us after the dip's end, where the ramp crosses 1.62 V
    assert figures(capsys)["restart_us"] == pytest.approx(2 * np.log(100), rel=1e-3)


def test_dip_needs_the_supply(folder):
    columns = dip_columns(np.linspace(0, 110e-6, 1101), (1e-6, 1e-6))
    del columns["bsupply"]
    write(folder, "dip", columns)
    with pytest.raises(measure.MeasureError):
        post.dip()


# output switches

def enable_columns(time, bump=0.0, on_tau=0.2e-6, leak=0.1e-9, shift=0.0):
    """Each output off in its window; its neighbours bump by `bump` at each edge, decaying in 1 us."""
    columns = {"time": time, "supply": np.full(time.size, 60e-6)}
    for j in range(4):
        current = np.full(time.size, 10e-6)
        for k, (low, high) in enumerate(post.ENABLE_OFF):
            if k == j:
                off = (time >= low) & (time < high)
                current = np.where(off, leak, current)
                after = time >= high
                current = np.where(after & (time < high + post.ENABLE_SEGMENT),
                                   10e-6 * (1 - np.exp(-(time - high) / on_tau)), current)
            else:
                for edge in (low, high):
                    since = time - edge
                    current = current + np.where(since >= 0, bump * 10e-6 * np.exp(-since / 1e-6), 0.0)
                current = current + np.where((time >= low) & (time < high), shift * 10e-6, 0.0)
        columns[f"iout{j}"] = current
    return columns


def test_enable_known_figures(folder, capsys):
    time = np.linspace(0, 131e-6, 262001)
    write(folder, "enable", enable_columns(time, bump=0.01, on_tau=0.5e-6, leak=0.3e-9, shift=0.0005))
    post.enable()
    found = figures(capsys)
    assert found["off_na"] == pytest.approx(0.3, rel=1e-3)
    assert found["supply_off_ua"] == pytest.approx(60, rel=1e-6)
    assert found["on_time_us"] == pytest.approx(0.5 * np.log(100), rel=1e-2)
    assert found["neighbour_peak_pct"] == pytest.approx(1.05, rel=1e-2)
    assert found["neighbour_steady_pct"] == pytest.approx(0.05, abs=0.005)
    # back within 0.1% of the new level: 1% decaying with 1 us
    assert found["neighbour_settle_us"] == pytest.approx(np.log(10), rel=2e-2)


@pytest.mark.parametrize("sign", [1, -1])
def test_enable_peak_keeps_its_sign_apart(folder, capsys, sign):
    time = np.linspace(0, 131e-6, 131001)
    write(folder, "enable", enable_columns(time, bump=sign * 0.015))
    post.enable()
    assert figures(capsys)["neighbour_peak_pct"] == pytest.approx(1.5, rel=1e-2)


def test_enable_output_that_stays_off_fails_the_row(folder, capsys):
    time = np.linspace(0, 131e-6, 13101)
    columns = enable_columns(time)
    # output 2 never comes back after its window
    columns["iout2"] = np.where(time >= post.ENABLE_OFF[2][0], 0.0, columns["iout2"])
    write(folder, "enable", columns)
    post.enable()
    found = figures(capsys)
    assert found["on_time_us"] == pytest.approx(post.ENABLE_SEGMENT * 1e6, rel=1e-6)
    assert found["neighbour_peak_pct"] == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("missing", ["iout1", "supply"])
def test_enable_needs_every_output(folder, missing):
    columns = enable_columns(np.linspace(0, 131e-6, 13101))
    del columns[missing]
    write(folder, "enable", columns)
    with pytest.raises(measure.MeasureError):
        post.enable()


# wake at the code extremes

def wake_code_columns(time, taus, levels=(5e-6, 18e-6, 6e-6, 12e-6)):
    columns = {"time": time}
    for k, (tau, level) in enumerate(zip(taus, levels)):
        for j in range(4):
            columns[f"w{k}out{j}"] = recovering(time, post.WAKE_CODES_AT, tau, level)
    return columns


@pytest.mark.parametrize("order", [1, -1])
def test_wake_codes_takes_the_slowest_pair(folder, capsys, order):
    time = np.linspace(0, 160e-6, 160001)
    write(folder, "wake_codes", wake_code_columns(time, [2e-6, 5e-6, 1e-6, 3e-6][::order]))
    post.wake_codes()
    found = figures(capsys)
    assert found["wake_us"] == pytest.approx(5 * np.log(100), rel=1e-3)
    assert found["wake_0_0_us"] == pytest.approx((2 if order == 1 else 3) * np.log(100), rel=1e-3)


def test_wake_codes_stuck_pair_prints_the_window(folder, capsys):
    time = np.linspace(0, 160e-6, 1601)
    columns = wake_code_columns(time, [1e-6] * 4)
    columns["w2out1"] = np.full(time.size, 0.5e-6)
    write(folder, "wake_codes", columns)
    post.wake_codes()
    assert figures(capsys)["wake_us"] == pytest.approx(100, rel=1e-6)


def test_pulse_settles_to_its_final_current_not_the_drifting_one_before(folder, capsys):
    time = np.linspace(0, 100e-6, 200001)
    columns = pulse_columns(time, [1e-6] * 4)
    # the core still drifts: the outputs end 0.5% below their level before the pulse
    for k, width in enumerate(post.ENA_PULSES):
        for j in range(4):
            columns[f"p{k}out{j}"] = np.where(time < post.MODE_START, 10e-6,
                                              recovering(time, post.MODE_START + width, 1e-6, 9.95e-6))
    write(folder, "pulse", columns)
    post.pulse()
    assert figures(capsys)["recovery_us"] == pytest.approx(np.log(100), rel=1e-3)


@pytest.mark.parametrize("level", [9.0e-6, 11.0e-6])
def test_pulse_ending_in_a_wrong_state_prints_the_window(folder, capsys, level):
    time = np.linspace(0, 100e-6, 20001)
    columns = pulse_columns(time, [1e-6] * 4)
    columns["p2out1"] = np.where(time < post.MODE_START, 10e-6, recovering(time, 42e-6, 1e-6, level))
    write(folder, "pulse", columns)
    post.pulse()
    assert figures(capsys)["recovery_us"] == pytest.approx(58, rel=1e-6)


# overshoot after an event

def peaked(time, start, peak, level=10e-6, width=2e-6):
    """Zero until start, then level with a bump of peak (a fraction) that decays with time constant width."""
    after = np.clip(time - start, 0, None)
    return np.where(time > start, level * (1 + peak * (after / width) * np.exp(1 - after / width)), 0.0)


def test_overshoot_of_a_known_bump():
    time = np.linspace(0, 100e-6, 100001)
    found = measure.overshoot_pct(time, [peaked(time, 40e-6, 0.08)], 40e-6, [10e-6])
    assert found == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_overshoot_takes_the_worst_output(order):
    time = np.linspace(0, 100e-6, 100001)
    currents = [peaked(time, 40e-6, peak) for peak in (0.03, 0.12)[::order]]
    assert measure.overshoot_pct(time, currents, 40e-6, [10e-6, 10e-6]) == pytest.approx(12.0, rel=1e-3)


def test_overshoot_ignores_an_undershoot_and_what_came_before():
    time = np.linspace(0, 100e-6, 100001)
    current = peaked(time, 40e-6, -0.2)
    current[time < 40e-6] = 50e-6
    assert measure.overshoot_pct(time, [current], 40e-6, [10e-6]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("start, finals", [(100e-6, [10e-6]), (40e-6, [10e-6, 10e-6]), (40e-6, [0.0]), (40e-6, [-1e-5])])
def test_overshoot_bad(start, finals):
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, [np.full(time.size, 10e-6)], start, finals)


def test_overshoot_garbled_series():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, [np.full(50, 10e-6)], 40e-6, [10e-6])


@pytest.mark.parametrize("order", [1, -1])
def test_standby_overshoot_takes_the_worse_case(folder, capsys, order):
    time = np.linspace(0, 140e-6, 140001)
    columns = standby_columns(time)
    for name, peak in zip("ab", (0.04, 0.15)[::order]):
        for k in range(4):
            columns[f"{name}out{k}"] = np.where(time < post.WAKE, columns[f"{name}out{k}"],
                                                peaked(time, post.WAKE, peak, width=1e-6))
    write(folder, "standby", columns)
    post.standby()
    assert figures(capsys)["overshoot_pct"] == pytest.approx(15.0, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_overshoot_takes_the_worst_pulse(folder, capsys, order):
    time = np.linspace(0, 100e-6, 200001)
    columns = pulse_columns(time, [1e-6] * 4)
    for k, (width, peak) in enumerate(zip(post.ENA_PULSES, [0.01, 0.02, 0.09, 0.03][::order])):
        for j in range(4):
            columns[f"p{k}out{j}"] = np.where(time < post.MODE_START, 10e-6,
                                              peaked(time, post.MODE_START + width, peak, width=1e-6))
    write(folder, "pulse", columns)
    post.pulse()
    assert figures(capsys)["overshoot_pct"] == pytest.approx(9.0, rel=1e-3)


# phases of one wake

def transition_columns(time, trip=3e-6, release=6e-6, kick=1.2e-6, tau=1e-6):
    columns = {"time": time, "supply": np.full(time.size, 1.8)}
    late = time - post.WAKE
    columns["sk"] = np.where((late > 0) & (late < kick), 1.8, 0.0)
    columns["en"] = np.where((late > 0) & (late < trip), 0.0, 1.8)
    columns["hold"] = np.where((late > 0) & (late < release), 1.8, 0.0)
    for k in range(4):
        columns[f"out{k}"] = np.where(time < 40e-6, 10e-6,
                                      np.where(late > release, 10e-6 * (1 - np.exp(-np.clip(late - release, 0, None) / tau)), 0.0))
    return columns


def test_transition_known_phases(folder, capsys):
    time = np.linspace(0, 130e-6, 130001)
    write(folder, "transition", transition_columns(time))
    post.transition()
    found = figures(capsys)
    assert found["kick_end_us"] == pytest.approx(1.2, abs=0.002)
    assert found["trip_us"] == pytest.approx(3.0, abs=0.002)
    assert found["release_us"] == pytest.approx(6.0, abs=0.002)
    assert found["wake_us"] == pytest.approx(6.0 + np.log(100), rel=1e-3)


def test_transition_that_never_releases_fails(folder):
    time = np.linspace(0, 130e-6, 13001)
    write(folder, "transition", transition_columns(time, release=1.0))
    with pytest.raises(measure.MeasureError):
        post.transition()


def test_transition_needs_the_nodes(folder):
    time = np.linspace(0, 130e-6, 13001)
    columns = transition_columns(time)
    del columns["sk"]
    write(folder, "transition", columns)
    with pytest.raises(measure.MeasureError):
        post.transition()
