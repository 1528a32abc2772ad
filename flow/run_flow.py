import os
import shutil
import subprocess
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "bench"))

import logic_figures  # noqa: E402

THREADS = 2
DESIGN = "krestel_trim_reg"
STAGE = Path("sky130hd") / DESIGN / "base"


def run(command, log, work, environment=None):
    with open(log, "w") as handle:
        subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT, check=True, env=environment)
    return log.read_text()


def main():
    flow_home = Path(os.environ["FLOW_HOME"])
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) / "flow" if signoff_dir else root / "build" / "flow").resolve()

    # stale results would let make skip the flow
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    run(make, work / "flow.log", work)
    results = work / "results" / STAGE
    violations = logic_figures.route_violations((work / "logs" / STAGE / "5_2_route.json").read_text())

    # sign-off timing, one corner a session
    printed = run(make + ["print-CORNERS"], work / "corners.log", work)
    reports = []
    for corner in logic_figures.make_variable(printed, "CORNERS"):
        variable = f"{corner.upper()}_LIB_FILES"
        printed = run(make + [f"print-{variable}"], work / f"{corner}_libs.log", work)
        libraries = logic_figures.make_variable(printed, variable)
        if len(libraries) != 1:
            raise logic_figures.ReportError(f"{variable} must name one Liberty file")
        environment = dict(os.environ, TIMING_LIB=libraries[0], TIMING_ODB=str(results / "6_final.odb"),
                           TIMING_SPEF=str(results / "6_final.spef"),
                           TIMING_SDC=str(root / "flow" / f"{DESIGN}.sdc"))
        command = ["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(root / "flow" / "timing.tcl")]
        reports.append(run(command, work / f"timing_{corner}.log", work, environment))
    setup, hold = logic_figures.worst_slacks(reports)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except subprocess.CalledProcessError as error:
        print(f"error: {' '.join(error.cmd[:2])} exited with {error.returncode}", file=sys.stderr)
    except (KeyError, OSError, logic_figures.ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
