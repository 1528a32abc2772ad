#!/usr/bin/env python3
"""Netlists bench/symbol_ports.sch, one krestel_bias symbol with a label on every pin, with xschem in batch mode
and compares the instance's nets with the ports of the krestel_bias subcircuit, in order.

Prints port_mismatches = N: positions where the two differ, and each port that one side lacks.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "bench" / "symbol_ports.sch"
SUBCIRCUIT = ROOT / "cells" / "krestel_bias.spice"
SYMBOLS = ROOT / "views"
NAME = "krestel_bias"


class PortError(ValueError):
    pass


def subcircuit_ports(text, name=NAME):
    found = re.findall(rf"^\.subckt\s+{name}\s+(.*)$", text, flags=re.M | re.I)
    if len(found) != 1:
        raise PortError(f"{len(found)} .subckt lines for {name}")
    return found[0].split()


def instance_nets(text, name=NAME):
    """Nets of the one instance of NAME in an xschem netlist, in the symbol's pin order."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    found = [words for words in lines if words[0].lower().startswith("x") and words[-1] == name]
    if len(found) != 1:
        raise PortError(f"{len(found)} instances of {name} in the netlist")
    return found[0][1:-1]


def mismatches(expected, got):
    return sum(a != b for a, b in zip(expected, got)) + abs(len(expected) - len(got))


def netlist(work):
    rc = work / "xschemrc"
    rc.write_text(f"append XSCHEM_LIBRARY_PATH :{SYMBOLS}\n")
    output = work / "symbol_ports.spice"
    if output.exists():
        output.unlink()
    # with -q xschem exits 10 even on success, so the run ends on an explicit exit instead
    command = ["xschem", "-x", "-s", "--rcfile", str(rc), "--netlist_path", str(work),
               "--netlist_filename", output.name, "--command", "xschem netlist; exit 0", str(SCHEMATIC)]
    with tempfile.TemporaryDirectory() as home:
        subprocess.run(command, cwd=work, env=dict(os.environ, HOME=home), capture_output=True, text=True,
                       check=True, timeout=120)
    return output.read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "symbol_ports").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        ports = subcircuit_ports(SUBCIRCUIT.read_text())
        nets = instance_nets(netlist(work))
    except subprocess.CalledProcessError as error:
        print(f"error: xschem exited with {error.returncode}: {error.stderr.strip()}", file=sys.stderr)
        return 1
    except (OSError, subprocess.TimeoutExpired, PortError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# subcircuit: {' '.join(ports)}")
    print(f"# symbol:     {' '.join(nets)}")
    print(f"port_mismatches = {mismatches(ports, nets)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
