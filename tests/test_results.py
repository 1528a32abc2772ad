import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import results  # noqa: E402


@pytest.mark.parametrize("a, b", [("1.5", "0.7"), ("0.7", "1.5")])
def test_worse_takes_the_value_nearer_the_limit(a, b):
    assert results.worse({"max": 6}, a, b) == "1.5"
    assert results.worse({"min": 3}, a, b) == "0.7"
    assert results.worse({"max": 6}, None, b) == b


def test_samples_fold_into_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "acc,tt sample 1,0.75,%,configured\n"
                    "acc,tt sample 2,1.94,%,configured\n"
                    "acc,tt sample 3,1.02,%,configured\n"
                    "acc,slow_cold,0.86,%,configured\n")
    values = results.read_values(str(path), {"acc": {"max": 6}})
    assert values["acc"]["tt"][0] == "1.94"
    assert values["acc"]["slow_cold"][0] == "0.86"


def test_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        results.read_values(str(tmp_path / "none.csv"), {})


def test_command_benches_name_their_own_source():
    assert results.source_name("configured", "logic.failures") == "RTL, Icarus"
    assert results.source_name("configured", "flow.setup_slack_ns") == "routed, OpenROAD"
    assert results.source_name("configured", "model.yield_pct") == "model"
    assert results.source_name("configured", "trim.model_err_pct") == "model against extracted"
    assert results.source_name("schematic", "func.iout_err_pct") == "schematic"
