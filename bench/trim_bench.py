#!/usr/bin/env python3
"""Fits the model at one corner, trims it, and applies its codes to the transistors from -40 to 85 C.

A mismatch sample is trimmed on its own transistors instead, as a production tester would.
"""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import measure  # noqa: E402
from gen_codes import CodeError, codes_of  # noqa: E402
from krestel import Design, ModelError, output_currents  # noqa: E402
from trim import TrimError, trim  # noqa: E402

# centred box of the typical curve at its trimmed tap: I(85) sits this far below I(25)
TARGET_SLOPE = -0.0016

TEMPERATURES = np.array(blocks.TEMPERATURES)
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
        self.header = blocks.free_header(self.folder, "trim_header.spice")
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


class Model:
    """The model fitted to this corner's block simulations."""

    def __init__(self, folder, header, netlist):
        self.design = Design()
        self.process = blocks.process_for_corner(folder, header, netlist)

    def outputs(self, temp, vdd, tc_code, r1_code):
        return output_currents(self.design, self.process, temp, vdd, tc_code, r1_code)

    def measure(self, temp, vdd, tc_code, r1_code):
        return float(self.outputs(temp, vdd, tc_code, r1_code)[0])


def report_trim(result):
    """The trim's codes, and whether the code table's entry for this corner differs from them."""
    print(f"tc_code = {result.tc_code}")
    print(f"r1_code = {result.r1_code}")
    print(f"slope_pct = {result.slope * 100:.4g}")
    print(f"trim_current_ua = {result.current * 1e6:.5g}")
    print(f"clamped = {int(result.clamped)}")
    typed = codes_of(os.environ["SIGNOFF_CORNER"])
    print(f"codes_stale = {int(typed != (result.tc_code, result.r1_code))}")


def is_sample(header):
    with open(header) as handle:
        return re.search(r"^\.param MC_MM_SWITCH=1\s*$", handle.read(), flags=re.M) is not None


def chord(temps, currents):
    """I(85) / I(25) - 1 of each column."""
    return currents[list(temps).index(85.0)] / currents[list(temps).index(25.0)] - 1


def main():
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    circuit = Transistors()
    sample = is_sample(circuit.header)
    model = None if sample else Model(circuit.folder, circuit.header, circuit.netlist)

    result = trim((circuit if sample else model).measure, TARGET_SLOPE, NOMINAL)
    report_trim(result)

    sweep = np.array([circuit.outputs(temp, corner_vdd, result.tc_code, result.r1_code) for temp in TEMPERATURES])
    with open(os.path.join(circuit.folder, "trim_sweep.dat"), "w") as handle:
        handle.write("temp iout0 iout1 iout2 iout3" + ("" if sample else " model") + "\n")
        predicted = None if sample else np.array(
            [model.outputs(temp, corner_vdd, result.tc_code, result.r1_code)[0] for temp in TEMPERATURES])
        for index, (temp, row) in enumerate(zip(TEMPERATURES, sweep)):
            extra = [] if sample else [predicted[index]]
            handle.write(f"{temp:g} " + " ".join(f"{value:.7e}" for value in list(row) + extra) + "\n")

    print(f"iout_err_pct = {measure.iout_err_pct(sweep.ravel(), NOMINAL):.4g}")
    print(f"tc_ppm = {measure.worst_box_tc_ppm(TEMPERATURES, list(sweep.T)):.4g}")
    if not sample:
        # the same sweep at centred codes, for the errors before trim
        centred = np.array([circuit.outputs(temp, corner_vdd, 16, 16) for temp in TEMPERATURES])
        with open(os.path.join(circuit.folder, "untrimmed_sweep.dat"), "w") as handle:
            handle.write("temp iout0 iout1 iout2 iout3\n")
            for temp, row in zip(TEMPERATURES, centred):
                handle.write(f"{temp:g} " + " ".join(f"{value:.7e}" for value in row) + "\n")
        at_25 = centred[list(TEMPERATURES).index(25.0)]
        print(f"untrimmed_25c_pct = {measure.iout_err_pct(at_25, NOMINAL):.4g}")
        print(f"untrimmed_pct = {measure.iout_err_pct(centred.ravel(), NOMINAL):.4g}")
        print(f"untrimmed_tc_ppm = {measure.worst_box_tc_ppm(TEMPERATURES, list(centred.T)):.4g}")
        print(f"model_err_pct = {measure.worst_relative_error_pct(predicted[:, None], sweep):.4g}")
        print(f"model_slope_err_pct = {abs(chord(TEMPERATURES, predicted) - chord(TEMPERATURES, sweep[:, 0])) * 100:.4g}")
    print(f"runs = {circuit.runs}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, measure.MeasureError, CodeError, ModelError, blocks.BlockError) as error:
        print(f"error: {error}")
        sys.exit(1)
