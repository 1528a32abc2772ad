import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import vp_capacitance  # noqa: E402

NETLIST = """* test
.subckt top vdd vss vp
X1 vp vdd sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X2 vp vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=20
X3 vp vdd sky130_fd_pr__cap_mim_m3_2 l=10 w=10
X4 vc vdd sky130_fd_pr__cap_mim_m3_2 l=40 w=40
Cw0 vp vss 1.5e-15
Cw1 vss vp 2.5f
Cw2 vdd vp 3e-15
Cw3 x vp 0.25e-15
Cw4 x vss 9e-15
.ends
"""


def test_known_netlist():
    wiring, mim = vp_capacitance.capacitance_of(NETLIST, "vp")
    assert wiring["vss"] == pytest.approx(4.0e-15)
    assert wiring["vdd"] == pytest.approx(3.0e-15)
    assert wiring["x"] == pytest.approx(0.25e-15)
    assert mim == {"vdd": pytest.approx(2800.0)}


def test_share(tmp_path, capsys):
    path = tmp_path / "top.spice"
    path.write_text(NETLIST)
    vp_capacitance.main(str(path))
    text = capsys.readouterr().out
    # 4.25 fF against 5.6 pF + 3 fF
    assert "vp to other nets: 4.2 fF, 0.076% of" in text


@pytest.mark.parametrize("text", ["Cw0 vp vss one\n", "X1 vp vdd sky130_fd_pr__cap_mim_m3_1 l=50\n",
                                  "X1 vp vdd sky130_fd_pr__cap_mim_m3_2 w=50\n", "Cw0 a b 1f\n"])
def test_garbled_fails(text):
    with pytest.raises(vp_capacitance.NetlistError):
        vp_capacitance.capacitance_of(text, "vp")


def test_missing_file_fails(tmp_path):
    with pytest.raises(vp_capacitance.NetlistError):
        vp_capacitance.main(str(tmp_path / "none.spice"))
