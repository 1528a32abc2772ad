#!/usr/bin/env python3
"""Fits the model at one corner from block simulations, trims it, and draws its trimmed yield over mismatch."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "views"))

import blocks  # noqa: E402
import measure  # noqa: E402
from gen_codes import CodeError  # noqa: E402
from krestel import ModelError  # noqa: E402
from spread import trimmed_spread  # noqa: E402
from trim import TrimError, trim  # noqa: E402
from trim_bench import NOMINAL, TARGET_SLOPE, Model, report_trim  # noqa: E402
import gen_table  # noqa: E402

TEMPERATURES = np.array(blocks.TEMPERATURES)
SAMPLES = 10000
SEED = 1


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = blocks.free_header(folder, "model_header.spice")

    model = Model(folder, header, os.environ["SIGNOFF_NETLIST"])
    design, process = model.design, model.process

    def curve(tc_code, r1_code):
        return np.array([model.measure(temp, vdd, tc_code, r1_code) for temp in TEMPERATURES])

    result = trim(model.measure, TARGET_SLOPE, NOMINAL)
    report_trim(result)

    untrimmed = curve(16, 16)
    trimmed = curve(result.tc_code, result.r1_code)
    at_25 = untrimmed[list(TEMPERATURES).index(25.0)]
    print(f"untrimmed_25c_pct = {measure.iout_err_pct([at_25], NOMINAL):.4g}")
    print(f"untrimmed_pct = {measure.iout_err_pct(untrimmed, NOMINAL):.4g}")
    print(f"untrimmed_tc_ppm = {measure.box_tc_ppm(TEMPERATURES, untrimmed):.4g}")
    print(f"trimmed_pct = {measure.iout_err_pct(trimmed, NOMINAL):.4g}")
    print(f"trimmed_tc_ppm = {measure.box_tc_ppm(TEMPERATURES, trimmed):.4g}")

    spread = trimmed_spread(design, process, vdd, TEMPERATURES, TARGET_SLOPE, NOMINAL, SAMPLES, SEED)
    print(f"yield_pct = {spread.share() * 100:.4g}")
    print(f"yield_samples = {SAMPLES}")
    print(f"yield_clamped = {int(spread.clamped.sum())}")
    print(f"spread_err_p99_pct = {np.percentile(spread.worst_err_pct, 99):.4g}")
    print(f"spread_err_worst_pct = {spread.worst_err_pct.max():.4g}")
    print(f"spread_tc_worst_ppm = {spread.tc_ppm.max():.4g}")
    print(f"untrimmed_sigma_pct = {spread.untrimmed_pct.std():.4g}")
    print(f"pair_sigma_pct = {spread.pair_pct.std():.4g}")

    # the verilog model's table is typed at the typical corner alone
    if os.environ["SIGNOFF_CORNER"] == "tt":
        fresh = gen_table.currents(design, process)
        with open(os.path.join(folder, gen_table.NAME), "w") as handle:
            handle.write(gen_table.table_text(fresh))
        with open(gen_table.TABLE) as handle:
            committed = gen_table.read_table(handle.read())
        print(f"verilog_table_differing = {gen_table.differing(committed, fresh)}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, CodeError, ModelError, measure.MeasureError, blocks.BlockError, gen_table.TableError,
            OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
