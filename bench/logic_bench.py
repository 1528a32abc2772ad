import os
import subprocess
import sys
from pathlib import Path

import logic_figures

root = Path(__file__).resolve().parent.parent
design = root / "rtl" / "krestel_trim_reg.sv"

# name, top module, testbench, figure
RUNS = [
    ("bench", "krestel_trim_reg_tb", root / "tb" / "krestel_trim_reg_tb.sv", "failures"),
    ("reset", "krestel_trim_reg_reset_tb", root / "tb" / "krestel_trim_reg_reset_tb.sv", "unknown_outputs"),
]


def simulate(work, name, top, sources, includes=()):
    """Compiles the sources with Icarus, runs the top and returns the log of both."""
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
        for folder in includes:
            compile_command += ["-I", str(folder)]
        compile_command += ["-o", str(image), "-s", top] + [str(source) for source in sources]
        subprocess.run(compile_command, stdout=handle, stderr=subprocess.STDOUT, check=True)
        subprocess.run(["vvp", "-n", str(image)], stdout=handle, stderr=subprocess.STDOUT, check=True)
    return log.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for name, top, testbench, figure in RUNS:
            log = simulate(work, name, top, [design, testbench])
            figures.append((figure, logic_figures.read_count(log, figure)))
    except subprocess.CalledProcessError as error:
        print(f"error: {error.cmd[0]} exited with {error.returncode}, see {work}", file=sys.stderr)
        return 1
    except (OSError, logic_figures.ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
