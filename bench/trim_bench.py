#!/usr/bin/env python3
"""Trims the transistor-level reference at one corner, then sweeps it over temperature."""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
from gen_codes import CodeError, codes_of  # noqa: E402
from trim import TrimError, trim  # noqa: E402

# centred box of the typical curve at its trimmed tap: I(85) sits this far below I(25)
TARGET_SLOPE = -0.0016

TEMPERATURES = np.union1d(np.linspace(-40.0, 85.0, 11), [25.0])
NOMINAL = 10e-6
# an output below this is the core's zero-current state, not a trim point
RUNNING_FLOOR = 1e-6

POINT = """krestel_bias trim point
.include {header}
.temp {temp}
.include {netlist}
.include {root}/bench/loads.sp
.include {root}/bench/dut.sp
.param vdd={vdd}

vsup sup 0 {vdd}
xf sup krestel_fixture tc={tc} r1={r1}

* an operating point from near the running state; the current floor below rejects the zero-current state
.nodeset v(xf.xdut.vp)={vp_guess} v(xf.xdut.x)=0.8
.control
op
let i0 = i(v.xf.vs0)
let i1 = i(v.xf.vs1)
let i2 = i(v.xf.vs2)
let i3 = i(v.xf.vs3)
echo "point_iout = $&i0 $&i1 $&i2 $&i3"
.endc
.end
"""


class Transistors:
    """Operating points of the whole circuit at chosen temperature, supply and codes."""

    def __init__(self):
        self.folder = os.environ["SIGNOFF_DIR"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            text = handle.read()

        # the header fixes the corner's temperature and supply, each point sets its own
        text = re.sub(r"^\.temp .*$", "", text, flags=re.M)
        text = re.sub(r"^\.param vdd=.*$", "", text, flags=re.M)
        self.header = os.path.join(self.folder, "trim_header.spice")
        with open(self.header, "w") as handle:
            handle.write(text)
        self.runs = 0

    def outputs(self, temp, vdd, tc_code, r1_code):
        self.runs += 1
        name = os.path.join(self.folder, f"point{self.runs}")
        with open(name + ".sp", "w") as handle:
            handle.write(POINT.format(header=self.header, netlist=self.netlist, root=ROOT, temp=temp,
                                      vdd=vdd, tc=tc_code, r1=r1_code, vp_guess=round(vdd - 1.1, 3)))
        result = subprocess.run(["ngspice", "-b", name + ".sp"], capture_output=True, text=True,
                                cwd=self.folder)
        with open(name + ".log", "w") as handle:
            handle.write(result.stdout + result.stderr)
        found = re.search(r"^point_iout = (\S+) (\S+) (\S+) (\S+)\s*$", result.stdout, flags=re.M)
        if result.returncode != 0 or found is None:
            raise TrimError(f"ngspice failed at {temp} C, {vdd} V, tc {tc_code}, r1 {r1_code}; see {name}.log")
        currents = np.array([float(value) for value in found.groups()])
        if np.any(currents < RUNNING_FLOOR):
            raise TrimError(f"outputs {currents} at {temp} C, {vdd} V, tc {tc_code}, r1 {r1_code} are not the running state")
        return currents

    def measure(self, temp, vdd, tc_code, r1_code):
        return float(self.outputs(temp, vdd, tc_code, r1_code)[0])


def main():
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    circuit = Transistors()

    result = trim(circuit.measure, TARGET_SLOPE, NOMINAL)
    print(f"tc_code = {result.tc_code}")
    print(f"r1_code = {result.r1_code}")
    print(f"slope_pct = {result.slope * 100:.4g}")
    print(f"trim_current_ua = {result.current * 1e6:.5g}")
    print(f"clamped = {int(result.clamped)}")
    typed = codes_of(os.environ["SIGNOFF_CORNER"])
    print(f"codes_stale = {int(typed != (result.tc_code, result.r1_code))}")

    sweep = np.array([circuit.outputs(temp, corner_vdd, result.tc_code, result.r1_code) for temp in TEMPERATURES])
    with open(os.path.join(circuit.folder, "trim_sweep.dat"), "w") as handle:
        handle.write("temp iout0 iout1 iout2 iout3\n")
        for temp, row in zip(TEMPERATURES, sweep):
            handle.write(f"{temp:g} " + " ".join(f"{value:.7e}" for value in row) + "\n")

    print(f"iout_err_pct = {measure.iout_err_pct(sweep.ravel(), NOMINAL):.4g}")
    print(f"tc_ppm = {measure.worst_box_tc_ppm(TEMPERATURES, list(sweep.T)):.4g}")
    print(f"runs = {circuit.runs}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, measure.MeasureError, CodeError) as error:
        print(f"error: {error}")
        sys.exit(1)
