from pathlib import Path

import pytest

import logic_figures

cases = Path(__file__).parent / "cases"


def read(name):
    return (cases / name).read_text()


# simulation logs

def test_read_count_bench():
    assert logic_figures.read_count(read("logic_bench.log"), "failures") == 7
    assert logic_figures.read_count(read("logic_bench.log"), "checks") == 30240


def test_read_count_reset():
    assert logic_figures.read_count(read("logic_reset.log"), "unknown_outputs") == 2


def test_read_count_stopped_run():
    with pytest.raises(logic_figures.ReportError, match="no 'failures ='"):
        logic_figures.read_count(read("logic_stopped.log"), "failures")


def test_read_count_missing_log(tmp_path):
    with pytest.raises(OSError):
        logic_figures.read_count((tmp_path / "absent.log").read_text(), "failures")


@pytest.mark.parametrize("text", [
    "",
    "failures =\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 3.5\n",
    "failures = 1e3\n",
    "failures = 0\nfailures = 0\n",
    "no_failures = 0\n",
    "unknown_outputs = 0\n",
])
def test_read_count_bad(text):
    with pytest.raises(logic_figures.ReportError):
        logic_figures.read_count(text, "failures")


# make variables

def test_make_variable():
    text = read("make_print.log")
    assert logic_figures.make_variable(text, "CORNERS") == ["slow", "fast"]
    assert logic_figures.make_variable(text, "SLOW_LIB_FILES") == [
        "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"]


@pytest.mark.parametrize("text", ["", "CORNERS:\n", "CORNERS: slow\nCORNERS: fast\n"])
def test_make_variable_bad(text):
    with pytest.raises(logic_figures.ReportError):
        logic_figures.make_variable(text, "CORNERS")


# route violations

def test_route_violations_last_routing():
    assert logic_figures.route_violations(read("route_metrics.json")) == 3


def test_route_violations_clean():
    assert logic_figures.route_violations('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("text", [
    "",
    '{"detailedroute__route__drc_errors__iter:0": 5}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 2.0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": true}',
    '{"detailedroute__route__drc_errors": null}',
    "[0]",
])
def test_route_violations_bad(text):
    with pytest.raises(logic_figures.ReportError):
        logic_figures.route_violations(text)


def test_route_violations_truncated():
    with pytest.raises(logic_figures.ReportError, match="not JSON"):
        logic_figures.route_violations(read("route_metrics_truncated.json"))


# slack

def test_corner_slacks():
    assert logic_figures.corner_slacks(read("timing_slow.log")) == pytest.approx((77.8139, 0.4769), abs=1e-9)


def test_corner_slacks_negative():
    assert logic_figures.corner_slacks(read("timing_violated.log")) == pytest.approx((-1.25, -0.031), abs=1e-9)


@pytest.mark.parametrize("order", [("timing_slow.log", "timing_fast.log"), ("timing_fast.log", "timing_slow.log")])
def test_worst_slacks_both_orders(order):
    # setup is worst at the slow corner and hold at the fast one
    setup, hold = logic_figures.worst_slacks([read(name) for name in order])
    assert setup == pytest.approx(77.8139, abs=1e-9)
    assert hold == pytest.approx(0.2217, abs=1e-9)


@pytest.mark.parametrize("order", [("timing_slow.log", "timing_violated.log"),
                                   ("timing_violated.log", "timing_slow.log")])
def test_worst_slacks_violated(order):
    setup, hold = logic_figures.worst_slacks([read(name) for name in order])
    assert setup == pytest.approx(-1.25, abs=1e-9)
    assert hold == pytest.approx(-0.031, abs=1e-9)


def test_worst_slacks_missing_hold():
    with pytest.raises(logic_figures.ReportError, match="no worst slack min"):
        logic_figures.worst_slacks([read("timing_slow.log"), read("timing_no_hold.log")])


def test_worst_slacks_no_corner():
    with pytest.raises(logic_figures.ReportError):
        logic_figures.worst_slacks([])


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\nworst slack min x\n",
    "worst slack max INF\nworst slack min 0.5\n",
    "worst slack max 1e+30\nworst slack min 0.5\n",
    "worst slack max nan\nworst slack min 0.5\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.5\n",
])
def test_corner_slacks_bad(text):
    with pytest.raises(logic_figures.ReportError):
        logic_figures.corner_slacks(text)
