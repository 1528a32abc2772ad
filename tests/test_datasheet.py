import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402


def test_printed_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("/x/fit.py:82: RuntimeWarning: something\ntc_code = 17\nyield_pct = 99.5\n")
    assert datasheet.printed(log) == {"tc_code": 17.0, "yield_pct": 99.5}


def test_printed_figures_refuse_a_garbled_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("yield_pct = lots\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(log)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path / "absent.log")


def test_fill_replaces_only_its_block():
    text = "intro\n.. begin errors (written)\nold\n.. end errors\nmiddle\n.. begin areas\nold\n.. end areas\n"
    filled = datasheet.fill(text, {"errors": "NEW TABLE\n"})
    assert filled == ("intro\n.. begin errors (written)\n\nNEW TABLE\n\n.. end errors\nmiddle\n"
                      ".. begin areas\nold\n.. end areas\n")
    assert datasheet.fill(filled, {"errors": "NEW TABLE\n"}) == filled


@pytest.mark.parametrize("text", ["no markers\n", ".. begin errors\n.. end errors\n.. begin errors\n.. end errors\n"])
def test_fill_refuses_a_missing_or_doubled_block(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(text, {"errors": "x\n"})


def test_electrical_takes_min_typical_max():
    values = {name: {"tt": ("2.0", "configured"), "slow_cold": ("3.5", "configured"),
                     "fast_hot": ("1.5", "configured")} for name, *_ in datasheet.ELECTRICAL}
    table = datasheet.electrical(values)
    first = table.split("   * - ")[2].splitlines()
    assert [line.strip().lstrip("- ") for line in first[2:5]] == ["1.5", "2", "3.5"]


def test_electrical_refuses_a_missing_row():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.electrical({})


def test_states_take_each_states_worst():
    values = {"standby_supply": {"tt": ("0.8", "x"), "slow_cold": ("0.4", "x"), "fast_hot": ("1.2", "x")},
              "standby_output": {"tt": ("0.05", "x"), "slow_cold": ("0.04", "x"), "fast_hot": ("0.06", "x")},
              "enable_off": {"tt": ("0.18", "x"), "slow_cold": ("0.19", "x"), "fast_hot": ("0.17", "x")},
              "enable_neighbour_steady": {"tt": ("0.02", "x"), "slow_cold": ("0.01", "x"),
                                          "fast_hot": ("0.03", "x")}}
    enable = {corner: {"supply_running_ua": 60 + k, "supply_off_ua": 61 + k}
              for k, corner in enumerate(datasheet.CORNERS)}
    table = datasheet.states(values, enable)
    assert "60 to 62 uA" in table
    assert "0.4 to 1.2 nA" in table
    assert "output i at most 0.19 nA, the others within 0.03%" in table


def test_states_refuse_a_missing_row():
    enable = {corner: {"supply_running_ua": 60, "supply_off_ua": 61} for corner in datasheet.CORNERS}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.states({}, enable)


def test_transition_table_keeps_the_phase_order():
    table = datasheet.transition({"kick_end_us": 1.25, "trip_us": 3.1, "release_us": 5.4, "wake_us": 6.7,
                                  "overshoot_pct": 0.0073})
    assert table.index("ends 1.25 us") < table.index("ends 3.1 us") < table.index("ends 5.4 us")
    assert "ends 6.7 us after ena rises, 0.0073% over its final current at most" in table
