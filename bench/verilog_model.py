#!/usr/bin/env python3
"""Runs the Verilog model's testbench in Icarus and judges each probe against the mode it should be in.

Prints failures = N: probes that differ from the expectation, and expected probes that never came.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "views"))

import gen_table  # noqa: E402
from logic_bench import simulate  # noqa: E402

MODEL = ROOT / "views" / "krestel_bias.sv"
TESTBENCH = ROOT / "tb" / "krestel_bias_model_tb.sv"
TOP = "krestel_bias_model_tb"

# relative agreement with the table, and the lowest running output (codes_output_floor)
AGREEMENT = 1e-6
FLOOR = 3e-6

PROBE = re.compile(r"^check (\S+) (\d+) (\d+) (\d+) (\S+) (\S+) (\S+) (\S+)$")

ALL_ON, ALL_OFF = (True,) * 4, (False,) * 4
EXTREMES = (0, 16, 31)


def expected_probes():
    """Each probe's outputs, True where the output carries the table's current."""
    expected = {"unpowered": ALL_OFF, "powerup_crossing": ALL_OFF, "powerup_inside": ALL_OFF,
                "powerup_after": ALL_ON, "running": ALL_ON, "ena_fall": ALL_OFF, "standby": ALL_OFF,
                "wake_inside": ALL_OFF, "wake_after": ALL_ON, "pulse_inside": ALL_OFF, "pulse_after": ALL_ON,
                "unknown_code": ALL_OFF, "known_code": ALL_ON, "dip_low": ALL_OFF, "dip_inside": ALL_OFF,
                "dip_after": ALL_ON}
    for output in range(4):
        others = tuple(index != output for index in range(4))
        expected[f"en{output}_fall"] = others
        expected[f"en{output}_inside"] = others
        expected[f"en{output}_after"] = ALL_ON
    for tc in EXTREMES:
        for r1 in EXTREMES:
            expected[f"code_{tc}_{r1}"] = ALL_ON
    return expected


class ProbeError(ValueError):
    pass


def read_probes(text):
    """{name: (tc, r1, [four currents])} from the testbench's log; a garbled probe line is an error."""
    probes = {}
    for line in text.splitlines():
        if not line.startswith("check"):
            continue
        found = PROBE.match(line.strip())
        if not found:
            raise ProbeError(f"unreadable probe: {line.strip()!r}")
        name = found.group(1)
        if name in probes:
            raise ProbeError(f"probe {name} is printed twice")
        try:
            currents = [float(value) for value in found.group(5, 6, 7, 8)]
        except ValueError as error:
            raise ProbeError(f"probe {name} has a current that is not a number") from error
        probes[name] = (int(found.group(3)), int(found.group(4)), currents)
    return probes


def judge(probes, expected, table):
    """Failed probes by name with the reason; a missing probe fails."""
    failed = {}
    for name, pattern in expected.items():
        if name not in probes:
            failed[name] = "missing"
            continue
        tc, r1, currents = probes[name]
        if any(pattern) and not (tc < gen_table.CODES and r1 < gen_table.CODES):
            failed[name] = f"code {tc}/{r1} is unknown while an output should run"
            continue
        for output, (on, current) in enumerate(zip(pattern, currents)):
            target = table[tc, r1] if on else 0.0
            if on and not (abs(current / target - 1) <= AGREEMENT and current >= FLOOR):
                failed[name] = f"iout{output} {current:.4g} A, table {target:.4g} A"
            elif not on and current != 0.0:
                failed[name] = f"iout{output} {current:.4g} A, should be zero"
    return failed


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "verilog_model").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        table = gen_table.read_table(Path(gen_table.TABLE).read_text())
        probes = read_probes(simulate(work, "model_tb", TOP, [MODEL, TESTBENCH], includes=[MODEL.parent]))
    except subprocess.CalledProcessError as error:
        print(f"error: {error.cmd[0]} exited with {error.returncode}, see {work}", file=sys.stderr)
        return 1
    except (OSError, gen_table.TableError, ProbeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = judge(probes, expected_probes(), table)
    for name, reason in sorted(failed.items()):
        print(f"# failed {name}: {reason}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
