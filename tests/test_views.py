import numpy as np
import pytest

import gen_table
import symbol_ports
import verilog_model


# the verilog model's table

def ramp_table():
    tc, r1 = np.meshgrid(np.arange(32), np.arange(32), indexing="ij")
    return 5e-6 + 1e-7 * r1 + 1e-8 * tc


def test_table_round_trip():
    values = ramp_table()
    assert np.array_equal(gen_table.read_table(gen_table.table_text(values)), np.round(values, 12))


def test_table_index_is_tc_then_r1():
    text = gen_table.table_text(ramp_table())
    assert "10'd33: table_current = 5.110000e-06;  // tc 1 r1 1" in text
    assert "10'd32: table_current = 5.010000e-06;  // tc 1 r1 0" in text


def test_table_refuses_bad_values():
    values = ramp_table()
    values[3, 4] = -1e-6
    with pytest.raises(gen_table.TableError):
        gen_table.table_text(values)
    with pytest.raises(gen_table.TableError):
        gen_table.table_text(values[:31])


def test_table_missing_entry():
    text = gen_table.table_text(ramp_table())
    lines = [line for line in text.splitlines() if "// tc 7 r1 9" not in line]
    with pytest.raises(gen_table.TableError, match="1 code pairs are missing"):
        gen_table.read_table("\n".join(lines))


@pytest.mark.parametrize("bad", [
    "        10'd33: table_current = 5.1e-06;  // tc 2 r1 1",
    "        10'd33: table_current = five;  // tc 1 r1 1",
    "        10'd33: table_current = 5.1e-06;",
])
def test_table_garbled_entry(bad):
    lines = gen_table.table_text(ramp_table()).splitlines()
    index = next(i for i, line in enumerate(lines) if line.endswith("// tc 1 r1 1"))
    lines[index] = bad
    with pytest.raises(gen_table.TableError):
        gen_table.read_table("\n".join(lines))


def test_table_duplicate_entry():
    text = gen_table.table_text(ramp_table())
    extra = next(line for line in text.splitlines() if line.endswith("// tc 5 r1 6"))
    with pytest.raises(gen_table.TableError, match="twice"):
        gen_table.read_table(text + "\n" + extra)


def test_differing_counts_each_way():
    fresh = ramp_table()
    high, low = fresh.copy(), fresh.copy()
    high[0, 0] *= 1.0002
    low[31, 31] *= 0.9998
    low[1, 2] *= 0.5
    assert gen_table.differing(fresh, fresh) == 0
    assert gen_table.differing(high, fresh) == 1
    assert gen_table.differing(low, fresh) == 2
    assert gen_table.differing(fresh * 1.00005, fresh) == 0


# probes of the verilog model's testbench

def probe_line(name, tc, r1, currents):
    return f"check {name} 1000 {tc} {r1} " + " ".join(f"{value:e}" for value in currents)


def clean_log(table):
    lines = []
    for name, pattern in verilog_model.expected_probes().items():
        tc, r1 = (int(part) for part in name.split("_")[1:3]) if name.startswith("code_") else (16, 16)
        lines.append(probe_line(name, tc, r1, [table[tc, r1] if on else 0.0 for on in pattern]))
    return "\n".join(lines)


def test_probes_pass_when_modes_hold():
    table = ramp_table()
    probes = verilog_model.read_probes(clean_log(table))
    assert verilog_model.judge(probes, verilog_model.expected_probes(), table) == {}


def test_probe_early_output_fails():
    table = ramp_table()
    text = clean_log(table).replace(probe_line("wake_inside", 16, 16, [0.0] * 4),
                                    probe_line("wake_inside", 16, 16, [0.0, 0.0, table[16, 16], 0.0]))
    failed = verilog_model.judge(verilog_model.read_probes(text), verilog_model.expected_probes(), table)
    assert list(failed) == ["wake_inside"]
    assert "iout2" in failed["wake_inside"]


def test_probe_wrong_code_fails():
    table = ramp_table()
    wrong = [table[31, 0]] * 4
    text = clean_log(table).replace(probe_line("code_0_31", 0, 31, [table[0, 31]] * 4),
                                    probe_line("code_0_31", 0, 31, wrong))
    failed = verilog_model.judge(verilog_model.read_probes(text), verilog_model.expected_probes(), table)
    assert list(failed) == ["code_0_31"]


def test_probe_below_floor_fails():
    table = np.full((32, 32), 2e-6)
    failed = verilog_model.judge(verilog_model.read_probes(clean_log(table)), verilog_model.expected_probes(), table)
    assert "running" in failed


def test_probe_missing_fails():
    table = ramp_table()
    text = "\n".join(line for line in clean_log(table).splitlines() if not line.startswith("check en2_after "))
    failed = verilog_model.judge(verilog_model.read_probes(text), verilog_model.expected_probes(), table)
    assert failed == {"en2_after": "missing"}


@pytest.mark.parametrize("line", [
    "check wake_inside 1000 16 16 0 0 0",
    "check wake_inside 1000 X 16 0 0 0 0",
    "check wake_inside 1000 16 16 0 0 nan? 0",
])
def test_probe_garbled(line):
    with pytest.raises(verilog_model.ProbeError):
        verilog_model.read_probes(line)


# the symbol's port order

SUBCIRCUIT = ".subckt krestel_bias vdd vss iout0 ena\nx1 a b c\n.ends\n"


def test_ports_in_order():
    netlist = "** sch_path: a.sch\nx1 vdd vss iout0 ena krestel_bias\n.end\n"
    ports = symbol_ports.subcircuit_ports(SUBCIRCUIT)
    assert symbol_ports.mismatches(ports, symbol_ports.instance_nets(netlist)) == 0


def test_ports_swapped():
    netlist = "x1 vdd vss ena iout0 krestel_bias\n"
    ports = symbol_ports.subcircuit_ports(SUBCIRCUIT)
    assert symbol_ports.mismatches(ports, symbol_ports.instance_nets(netlist)) == 2


def test_ports_missing_pin():
    netlist = "x1 vdd vss iout0 krestel_bias\n"
    ports = symbol_ports.subcircuit_ports(SUBCIRCUIT)
    assert symbol_ports.mismatches(ports, symbol_ports.instance_nets(netlist)) == 1


@pytest.mark.parametrize("netlist", ["", "** only comments\n", "x1 a b other\n",
                                     "x1 a krestel_bias\nx2 b krestel_bias\n"])
def test_ports_unparsed_netlist(netlist):
    with pytest.raises(symbol_ports.PortError):
        symbol_ports.instance_nets(netlist)


def test_ports_without_subcircuit():
    with pytest.raises(symbol_ports.PortError):
        symbol_ports.subcircuit_ports("* nothing here\n")
